module dpa915 #(
    parameter PARAMETERS = "model_params.txt"
) (
    input  real drive_v,     // emf of the 50 ohm source, volts peak
    input  real drive_deg,
    input  real vdd,         // supply behind the benches' 0.2 ohm
    output real out_v,       // across the 50 ohm load, volts peak
    output real out_deg,
    output real idd_a,
    output real pin_w,       // delivered into rf_in
    output real main_idc_a,
    output real peak_idc_a
);

  localparam int SUPPLIES = 4;
  localparam int ROWS = 64;

  // driver table columns
  localparam int DRIVE = 0, PIN = 1, SPLIT = 2, SPLIT_DEG = 3, DRIVER_IDD = 4;
  // power stage table columns
  localparam int STAGE_SPLIT = 0, OUT = 1, OUT_DEG = 2, STAGE_IDD = 3, MAIN_IDC = 4, PEAK_IDC = 5;

  real supply_v[SUPPLIES];
  real bias_idd[SUPPLIES];
  real driver[SUPPLIES][5][ROWS];
  real stage[SUPPLIES][6][ROWS];
  int driver_rows[SUPPLIES];
  int stage_rows[SUPPLIES];
  int supplies = 0;

  function int supply_index(input real volts);
    for (int k = 0; k < supplies; k++)
      if (volts == supply_v[k]) return k;
    if (supplies == SUPPLIES) $fatal(1, "%s: more than %0d supplies", PARAMETERS, SUPPLIES);
    if (supplies > 0 && volts < supply_v[supplies-1]) $fatal(1, "%s: supplies not in rising order", PARAMETERS);
    supply_v[supplies] = volts;
    bias_idd[supplies] = -1.0;
    driver_rows[supplies] = 0;
    stage_rows[supplies] = 0;
    supplies++;
    return supplies - 1;
  endfunction

  // whitespace-separated lines: bias, driver and stage rows, # comments
  initial begin
    int file, count, k, row, number;
    string line, word;
    real values[8];

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "%s: cannot open", PARAMETERS);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      word = "";
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
      if (word == "bias") begin
        count = $sscanf(line, "%s %f %f", word, values[0], values[1]);
        if (count != 3) $fatal(1, "%s:%0d: a bias line needs vdd and current", PARAMETERS, number);
        k = supply_index(values[0]);
        bias_idd[k] = values[1];
      end else if (word == "driver") begin
        count = $sscanf(line, "%s %f %f %f %f %f %f", word, values[0], values[1], values[2], values[3], values[4], values[5]);
        if (count != 7) $fatal(1, "%s:%0d: a driver line needs 6 numbers", PARAMETERS, number);
        k = supply_index(values[0]);
        row = driver_rows[k];
        if (row == ROWS) $fatal(1, "%s:%0d: more than %0d driver rows", PARAMETERS, number, ROWS);
        if (row > 0 && values[1] <= driver[k][DRIVE][row-1]) $fatal(1, "%s:%0d: drive does not rise", PARAMETERS, number);
        for (int c = 0; c < 5; c++) driver[k][c][row] = values[c+1];
        driver_rows[k]++;
      end else if (word == "stage") begin
        count = $sscanf(line, "%s %f %f %f %f %f %f %f", word, values[0], values[1], values[2], values[3], values[4], values[5], values[6]);
        if (count != 8) $fatal(1, "%s:%0d: a stage line needs 7 numbers", PARAMETERS, number);
        k = supply_index(values[0]);
        row = stage_rows[k];
        if (row == ROWS) $fatal(1, "%s:%0d: more than %0d stage rows", PARAMETERS, number, ROWS);
        if (row > 0 && values[1] <= stage[k][STAGE_SPLIT][row-1]) $fatal(1, "%s:%0d: splitter voltage does not rise", PARAMETERS, number);
        for (int c = 0; c < 6; c++) stage[k][c][row] = values[c+1];
        stage_rows[k]++;
      end else
        $fatal(1, "%s:%0d: unknown line '%s'", PARAMETERS, number, word);
    end
    $fclose(file);

    if (supplies == 0) $fatal(1, "%s: no supply", PARAMETERS);
    for (k = 0; k < supplies; k++) begin
      if (bias_idd[k] < 0) $fatal(1, "%s: no bias line at %.2f V", PARAMETERS, supply_v[k]);
      if (driver_rows[k] < 2 || stage_rows[k] < 2)
        $fatal(1, "%s: fewer than two driver or stage rows at %.2f V", PARAMETERS, supply_v[k]);
      if (driver[k][DRIVE][0] != 0 || stage[k][STAGE_SPLIT][0] != 0)
        $fatal(1, "%s: the tables at %.2f V do not start at zero drive", PARAMETERS, supply_v[k]);
    end
  end

  // row that ends the segment holding x, or the last row beyond the table
  function int driver_row(input int k, input real x);
    int i;
    i = 1;
    while (i < driver_rows[k] - 1 && driver[k][DRIVE][i] < x) i++;
    return i;
  endfunction

  function int stage_row(input int k, input real x);
    int i;
    i = 1;
    while (i < stage_rows[k] - 1 && stage[k][STAGE_SPLIT][i] < x) i++;
    return i;
  endfunction

  // straight lines between rows, held beyond the last row
  function real driver_at(input int k, input int column, input int i, input real x);
    real share;
    if (x >= driver[k][DRIVE][i]) return driver[k][column][i];
    share = (x - driver[k][DRIVE][i-1]) / (driver[k][DRIVE][i] - driver[k][DRIVE][i-1]);
    return driver[k][column][i-1] + share * (driver[k][column][i] - driver[k][column][i-1]);
  endfunction

  function real stage_at(input int k, input int column, input int i, input real x);
    real share;
    if (x >= stage[k][STAGE_SPLIT][i]) return stage[k][column][i];
    share = (x - stage[k][STAGE_SPLIT][i-1]) / (stage[k][STAGE_SPLIT][i] - stage[k][STAGE_SPLIT][i-1]);
    return stage[k][column][i-1] + share * (stage[k][column][i] - stage[k][column][i-1]);
  endfunction

  // first of the two neighbouring supplies whose line gives the figures at vdd
  function int pair(input real volts);
    int k;
    k = 0;
    while (k < supplies - 2 && volts >= supply_v[k+1]) k++;
    return k;
  endfunction

  // driver, then power stage through the splitter voltage, at each supply of the tables
  real split_v[SUPPLIES], split_deg[SUPPLIES];
  real at_out[SUPPLIES], at_deg[SUPPLIES], at_idd[SUPPLIES], at_pin[SUPPLIES], at_main[SUPPLIES], at_peak[SUPPLIES];

  always @* begin
    int low, high, i, j;
    real share;
    for (int k = 0; k < supplies; k++) begin
      i = driver_row(k, drive_v);
      split_v[k] = driver_at(k, SPLIT, i, drive_v);
      split_deg[k] = driver_at(k, SPLIT_DEG, i, drive_v);
      j = stage_row(k, split_v[k]);
      at_out[k] = stage_at(k, OUT, j, split_v[k]);
      at_deg[k] = split_deg[k] + stage_at(k, OUT_DEG, j, split_v[k]);
      at_idd[k] = bias_idd[k] + driver_at(k, DRIVER_IDD, i, drive_v) + stage_at(k, STAGE_IDD, j, split_v[k]);
      at_pin[k] = driver_at(k, PIN, i, drive_v);
      at_main[k] = stage_at(k, MAIN_IDC, j, split_v[k]);
      at_peak[k] = stage_at(k, PEAK_IDC, j, split_v[k]);
    end
    // straight line in vdd through the two neighbouring supplies, or the nearest two beyond them
    if (supplies == 1) begin
      low = 0;
      high = 0;
      share = 0;
    end else begin
      low = pair(vdd);
      high = low + 1;
      share = (vdd - supply_v[low]) / (supply_v[high] - supply_v[low]);
    end
    out_v = at_out[low] + share * (at_out[high] - at_out[low]);
    out_deg = drive_deg + at_deg[low] + share * (at_deg[high] - at_deg[low]);
    idd_a = at_idd[low] + share * (at_idd[high] - at_idd[low]);
    pin_w = at_pin[low] + share * (at_pin[high] - at_pin[low]);
    main_idc_a = at_main[low] + share * (at_main[high] - at_main[low]);
    peak_idc_a = at_peak[low] + share * (at_peak[high] - at_peak[low]);
  end

endmodule
