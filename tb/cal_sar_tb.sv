// self-checking bench of the bias calibration search
`timescale 1ns / 1ps

module cal_sar_tb;

  localparam int PERIOD = 250;
  localparam int LIMIT = 40;
  localparam int WAIT = 200;

  // comparator behaviours
  localparam int IDEAL = 0;
  localparam int STUCK_LOW = 1;
  localparam int STUCK_HIGH = 2;
  localparam int ALTERNATE = 3;
  localparam int EDGE_NOISE = 4;
  localparam int LATE_REFERENCE = 5;
  localparam int MODEL = 6;

  // bias loop, currents in uA and voltages in mV
  localparam real BASE_CURRENT = 104.0;
  localparam real STEP_CURRENT = 2.4;
  localparam real REPLICA_RATIO = 4.0;
  localparam real TARGET_CURRENT = 40.0;
  localparam real SENSE_KOHM = 10.0;
  localparam real GAIN_SIGMA = 0.08;
  localparam real TARGET_SIGMA = 0.005;
  localparam real SENSE_SIGMA = 0.001;
  localparam real OFFSET_SIGMA_MV = 1.5;
  localparam real SETTLING_NS = 107.0;
  localparam real REFERENCE_CURRENT = 10.0;

  // reference-present detector at its weakest corner: the largest pull-up that the
  // copy of iref must beat (ff_cold)
  localparam real PULLUP_CURRENT = 2.4;
  localparam real PI = 3.14159265358979;

  // model start-ups
  localparam int IN_RANGE = 0;
  localparam int OUT_OF_RANGE = 1;
  localparam int MODEL_STUCK_LOW = 2;
  localparam int MODEL_STUCK_HIGH = 3;
  localparam int NO_REFERENCE = 4;
  localparam int LATE_RELEASE = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       ref_ok = 1'b1;
  logic       reference_on = 1'b1;
  logic [5:0] code;
  logic       cal_done;

  int behaviour = IDEAL;
  int threshold = 32;
  int late_cycles = 0;
  int cycles = 0;
  int failures = 0;
  int checks = 0;
  int seed = 915;
  logic toggle = 1'b0;

  // 0.3 mV rms of comparator noise is an estimate, because the transistor benches are silent
  real noise_mv = 0.3;
  int model_seed = 2915;
  int startups = 0;
  int no_reference_done = 0;
  int release_cycle = 0;
  int late_trims[12] = '{2, 3, 9, 17, 24, 31, 32, 40, 47, 55, 60, 61};
  int late_release_startups = 0;
  int late_release_wrong_done = 0;
  int late_release_early_done = 0;
  int kind = IN_RANGE;
  real gain = 1.0;
  real target_error = 0.0;
  real sense_error = 0.0;
  real offset_mv = 0.0;
  real replica = 0.0;
  real worst_decision = 0.0;
  real decision_mv;
  real error_codes;
  real worst_code_error = 0.0;
  real worst_replica_error = 0.0;
  real largest_decision_error = 0.0;

  cal_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .ref_ok(ref_ok), .code(code), .cal_done(cal_done));

  always #(PERIOD / 2) clk = ~clk;

  // the replica is above target from code threshold up; the result is read at the rising edge
  always @(negedge clk) begin
    toggle <= ~toggle;
    case (behaviour)
      STUCK_LOW:      cmp <= 1'b0;
      STUCK_HIGH:     cmp <= 1'b1;
      ALTERNATE:      cmp <= toggle;
      EDGE_NOISE:     cmp <= (code == threshold) ? ($random(seed) & 1) : (code > threshold);
      LATE_REFERENCE: cmp <= (cycles < late_cycles) ? 1'b1 : (code >= threshold);
      MODEL:          ;
      default:        cmp <= (code >= threshold);
    endcase
  end

  always @(posedge clk) if (rst_n) cycles <= cycles + 1;

  function automatic real uniform();
    return (real'($unsigned($random(model_seed))) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  function automatic real reference();
    if (kind == NO_REFERENCE || (kind == LATE_RELEASE && cycles < release_cycle)) return 0.0;
    return REFERENCE_CURRENT;
  endfunction

  function automatic real static_replica(input int level);
    return (reference() == 0.0) ? 0.0 : gain * (BASE_CURRENT + STEP_CURRENT * level) / REPLICA_RATIO;
  endfunction

  function automatic real target();
    return (reference() == 0.0) ? 0.0 : TARGET_CURRENT * (1.0 + target_error);
  endfunction

  // ref_ok from the reference-present detector, whose copy of iref must beat the pull-up
  always @(negedge clk) ref_ok <= (behaviour == MODEL) ? (reference() > PULLUP_CURRENT) : reference_on;

  // code where the replica meets the target, offset included
  function automatic real crossing(input real offset);
    return ((target() * SENSE_KOHM - offset) / (SENSE_KOHM * (1.0 + sense_error) * gain / REPLICA_RATIO)
            - BASE_CURRENT) / STEP_CURRENT;
  endfunction

  function automatic real code_volts();
    return SENSE_KOHM * (1.0 + sense_error) * gain * STEP_CURRENT / REPLICA_RATIO;
  endfunction

  // the strongarm decides on the rising edge from the sense voltages of the cycle
  // before, and its sr latch answers a few ns later, after the search has sampled
  always @(posedge clk) begin
    if (behaviour == MODEL) begin
      decision_mv = SENSE_KOHM * ((1.0 + sense_error) * replica - target()) + offset_mv + noise_mv * normal();

      // error of each decision that the search reads at the next edge (cycles 7 to 35 of 36)
      if (rst_n && !cal_done && cycles % 4 == 2 && cycles % 36 >= 6 && kind != NO_REFERENCE
          && kind != LATE_RELEASE) begin
        error_codes = $abs(decision_mv - offset_mv
                           - SENSE_KOHM * ((1.0 + sense_error) * static_replica(code) - target())) / code_volts();
        if (error_codes > worst_decision) worst_decision = error_codes;
      end

      case (kind)
        MODEL_STUCK_LOW:  cmp <= #5 1'b0;
        MODEL_STUCK_HIGH: cmp <= #5 1'b1;
        default:          cmp <= #5 (decision_mv > 0.0);
      endcase
    end
  end

  // vb_main settles over each cycle towards the code it holds
  always @(negedge clk) begin
    if (behaviour == MODEL)
      replica = static_replica(code) + (replica - static_replica(code)) * $exp(-PERIOD / SETTLING_NS);
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (behaviour %0d, threshold %0d, code %0d, cycles %0d)", what, behaviour, threshold, code, cycles);
  endtask

  task automatic start(input int kind, input int level);
    rst_n = 1'b0;
    behaviour = kind;
    threshold = level;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    if (cal_done !== 1'b0 || code !== 6'd32) fail("reset state");
    cycles = 0;
    rst_n = 1'b1;
  endtask

  // cal_done within the limit, with the code just below the threshold
  task automatic expect_done(input int expected);
    checks++;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    if (!cal_done) fail("cal_done never rose");
    else if (cycles > LIMIT) fail("cal_done late");
    else if (code !== expected[5:0]) fail("wrong final code");
  endtask

  task automatic expect_never;
    checks++;
    repeat (WAIT) @(posedge clk);
    if (cal_done !== 1'b0) fail("cal_done rose");
  endtask

  // A search reads its final code r below and r + 1 above, and the bracket reads
  // r - 1 below and r + 2 above (clamped to 0 and 63). With every decision that the
  // search uses off by less than delta codes (noise and settling), r therefore lies in
  // [x - delta - 1, x + delta], x being the code where the replica meets the target
  // with the comparator's offset. For delta under half a code the bracket holds, so
  // cal_done rises at cycle 36.
  task automatic model_startup(input int startup_kind);
    real ideal;
    real bound_low;
    real bound_high;
    logic [5:0] final_code;

    kind = startup_kind;
    startups++;
    target_error = TARGET_SIGMA * normal();
    sense_error = SENSE_SIGMA * normal();
    offset_mv = OFFSET_SIGMA_MV * normal();
    case (kind)
      IN_RANGE: begin
        gain = 1.0 + GAIN_SIGMA * normal();
        while (crossing(offset_mv) < 0.5 || crossing(offset_mv) > 62.5) gain = 1.0 + GAIN_SIGMA * normal();
      end
      OUT_OF_RANGE: gain = (uniform() < 0.5) ? 0.45 + 0.15 * uniform() : 1.6 + 0.4 * uniform();
      default: gain = 1.0 + GAIN_SIGMA * normal();
    endcase
    replica = 0.0;
    worst_decision = 0.0;
    start(MODEL, 0);

    checks++;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    case (kind)
      IN_RANGE: begin
        bound_low = crossing(offset_mv) - worst_decision - 1.0;
        bound_high = crossing(offset_mv) + worst_decision;
        ideal = $floor(crossing(0.0));
        if (!cal_done) fail("model: cal_done never rose");
        else if (cycles > LIMIT && worst_decision < 0.5) fail("model: cal_done late");
        else if (code < bound_low || code > bound_high) begin
          fail("model: final code outside the search bound");
          $display("  crossing %0.3f, worst decision %0.3f codes", crossing(offset_mv), worst_decision);
        end
        if ($abs(code - ideal) > worst_code_error) worst_code_error = $abs(code - ideal);
        if (worst_decision > largest_decision_error) largest_decision_error = worst_decision;
        if ($abs(static_replica(code) / target() - 1.0) > worst_replica_error)
          worst_replica_error = $abs(static_replica(code) / target() - 1.0);
      end
      NO_REFERENCE: if (cal_done) begin
        no_reference_done++;
        fail("model: cal_done rose with iref missing");
      end
      default: if (cal_done) fail("model: cal_done rose");
    endcase

    // frozen after done, the comparator still deciding
    if (cal_done) begin
      final_code = code;
      repeat (8) @(posedge clk);
      #1;
      if (code !== final_code || cal_done !== 1'b1) fail("model: code moved after done");
    end
  endtask

  // iref and the detector's ref_ok arrive at release_cycle. The replica meets target
  // half a code above the trim point, so a done must end within one code of it, and
  // no earlier than a whole search after the release.
  task automatic late_release_startup(input int trim, input int release_at);
    logic [5:0] final_code;
    int done_cycle;

    kind = LATE_RELEASE;
    release_cycle = release_at;
    late_release_startups++;
    target_error = TARGET_SIGMA * normal();
    sense_error = SENSE_SIGMA * normal();
    offset_mv = OFFSET_SIGMA_MV * normal();
    gain = (TARGET_CURRENT * (1.0 + target_error) * SENSE_KOHM - offset_mv) * REPLICA_RATIO
           / (SENSE_KOHM * (1.0 + sense_error) * (BASE_CURRENT + STEP_CURRENT * (trim + 0.5)));
    replica = 0.0;
    start(MODEL, 0);

    checks++;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    if (!cal_done) fail("late release: cal_done never rose");
    else begin
      if (code < trim - 1 || code > trim + 1) begin
        late_release_wrong_done++;
        fail("late release: final code outside the bracket of the trim point");
        $display("  trim %0d, release at cycle %0d", trim, release_at);
      end

      // the wait ends one edge after the one that raised cal_done
      done_cycle = cycles - 1;
      if (done_cycle < release_at + 36) begin
        late_release_early_done++;
        fail("late release: cal_done before a whole search with the reference");
        $display("  trim %0d, release at cycle %0d, done at cycle %0d", trim, release_at, done_cycle);
      end

      final_code = code;
      repeat (8) @(posedge clk);
      #1;
      if (code !== final_code || cal_done !== 1'b1) fail("late release: code moved after done");
    end
  endtask

  initial begin
    cmp = 1'b0;

    for (int level = 1; level <= 63; level++) begin
      start(IDEAL, level);
      expect_done(level - 1);
    end

    // out of range, tie, stuck and missing reference: never done
    start(IDEAL, 0);
    expect_never();
    start(IDEAL, 64);
    expect_never();
    start(STUCK_LOW, 32);
    expect_never();
    start(STUCK_HIGH, 32);
    expect_never();
    start(ALTERNATE, 32);
    expect_never();

    // a code at the comparator's noise edge reads either way and still ends in time
    for (int trial = 0; trial < 50; trial++) begin
      start(EDGE_NOISE, 35);
      checks++;
      while (!cal_done && cycles < WAIT) @(posedge clk);
      #1;
      if (!cal_done || cycles > LIMIT) fail("edge noise restarted the search");
      else if (code !== 6'd34 && code !== 6'd35) fail("edge noise final code");
    end

    // reference arriving late: the first search fails its bracket, the next one ends
    late_cycles = 10;
    start(LATE_REFERENCE, 20);
    checks++;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    if (!cal_done || code !== 6'd19) fail("late reference");
    else if (cycles <= 36) fail("done before a whole search with the reference");

    // ref_ok low from reset: held at the start, then a whole search once it rises
    reference_on = 1'b0;
    start(IDEAL, 20);
    repeat (60) @(posedge clk);
    checks++;
    if (cal_done !== 1'b0 || code !== 6'd32) fail("search not held with ref_ok low");
    reference_on = 1'b1;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    if (!cal_done || code !== 6'd19) fail("ref_ok late");
    else if (cycles - 1 < 60 + 36) fail("done before a whole search with ref_ok");

    // ref_ok lost for three cycles in the middle of a search: it starts again
    start(IDEAL, 40);
    repeat (20) @(posedge clk);
    reference_on = 1'b0;
    repeat (3) @(posedge clk);
    reference_on = 1'b1;
    checks++;
    while (!cal_done && cycles < WAIT) @(posedge clk);
    #1;
    if (!cal_done || code !== 6'd39) fail("ref_ok lost");
    else if (cycles - 1 < 23 + 36) fail("done before a whole search after ref_ok returned");

    // reset in the middle of a search
    start(IDEAL, 40);
    repeat (15) @(posedge clk);
    start(IDEAL, 12);
    expect_done(11);

    // frozen after done
    behaviour = STUCK_HIGH;
    repeat (20) @(posedge clk);
    checks++;
    if (code !== 6'd11 || !cal_done) fail("code moved after done");

    // real-number bias loop
    if ($value$plusargs("noise_mv=%f", noise_mv)) $display("noise_mv = %0.3f", noise_mv);
    repeat (300) model_startup(IN_RANGE);
    repeat (40) model_startup(OUT_OF_RANGE);
    repeat (10) model_startup(MODEL_STUCK_LOW);
    repeat (10) model_startup(MODEL_STUCK_HIGH);

    // With iref missing ref_ok stays low and the search is held at its start, while
    // the comparator reads its own offset against its noise.
    repeat (40) model_startup(NO_REFERENCE);

    // reference arriving at every cycle of the first two searches and a little beyond
    foreach (late_trims[index])
      for (int release_at = 0; release_at <= 79; release_at++)
        late_release_startup(late_trims[index], release_at);

    $display("startups = %0d", startups);
    $display("largest_decision_error_codes = %0.3f", largest_decision_error);
    $display("largest_code_error = %0.0f", worst_code_error);
    $display("largest_replica_error_pct = %0.2f", 100.0 * worst_replica_error);
    $display("no_reference_done = %0d", no_reference_done);
    $display("late_release_startups = %0d", late_release_startups);
    $display("late_release_wrong_done = %0d", late_release_wrong_done);
    $display("late_release_early_done = %0d", late_release_early_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
