module dpa915_tb;

  localparam real LOAD = 50.0;
  localparam real FULL_DRIVE = 0.632456;
  localparam real PI = 3.14159265358979;
  localparam int POINTS = 64;

  real drive_v, drive_deg, vdd;
  real out_v, out_deg, idd_a, pin_w, main_idc_a, peak_idc_a;

  dpa915 dut (
      .drive_v(drive_v),
      .drive_deg(drive_deg),
      .vdd(vdd),
      .out_v(out_v),
      .out_deg(out_deg),
      .idd_a(idd_a),
      .pin_w(pin_w),
      .main_idc_a(main_idc_a),
      .peak_idc_a(peak_idc_a)
  );

  real supplies[3] = '{1.7, 1.8, 2.0};
  real unit_re[POINTS], unit_im[POINTS];

  function automatic real emf(input real dbm);
    return FULL_DRIVE * 10.0 ** (dbm / 20.0);
  endfunction

  function automatic real dbm(input real peak_v);
    return 10.0 * $log10(peak_v * peak_v / (2.0 * LOAD) / 1e-3);
  endfunction

  // long drive sweep, 0.1 db steps
  task automatic sweep(input int file, input real supply);
    real pout_w, level;
    vdd = supply;
    drive_deg = 0;
    for (int step = 0; step <= 250; step++) begin
      level = -25.0 + 0.1 * step;
      drive_v = emf(level);
      #1;
      pout_w = out_v * out_v / (2.0 * LOAD);
      $fwrite(file, "%.2f,%.2f,%.4f,%.4f,%.3f,%.3f,%.4f,%.4f,%.4f\n", supply, level, dbm(out_v), dbm(out_v) - level,
              out_deg - drive_deg, 100.0 * (pout_w - pin_w) / (supply * idd_a), 1e3 * idd_a, 1e3 * peak_idc_a,
              1e3 * main_idc_a);
    end
  endtask

  // Two tones 1 MHz apart as the envelope A (1 + exp(j 2 pi t / T)) over one beat period T.
  // The tones fall on bins 0 and 1 of the period's DFT, the third-order products on bins -1 and 2.
  task automatic two_tone(input real tone_v, output real total_dbm, output real imd3_dbc);
    real re[POINTS], im[POINTS];
    real x_re, x_im, bin_re, bin_im, size[4];
    int m;
    for (int n = 0; n < POINTS; n++) begin
      x_re = tone_v * (1.0 + unit_re[n]);
      x_im = tone_v * unit_im[n];
      drive_v = $sqrt(x_re * x_re + x_im * x_im);
      drive_deg = $atan2(x_im, x_re) * 180.0 / PI;
      #1;
      re[n] = out_v * $cos(out_deg * PI / 180.0);
      im[n] = out_v * $sin(out_deg * PI / 180.0);
    end
    // bins -1, 0, 1 and 2
    for (int b = -1; b <= 2; b++) begin
      bin_re = 0;
      bin_im = 0;
      // times exp(-j 2 pi b n / POINTS)
      for (int n = 0; n < POINTS; n++) begin
        m = ((-b * n) % POINTS + POINTS) % POINTS;
        bin_re += re[n] * unit_re[m] - im[n] * unit_im[m];
        bin_im += re[n] * unit_im[m] + im[n] * unit_re[m];
      end
      size[b+1] = $sqrt(bin_re * bin_re + bin_im * bin_im) / POINTS;
    end
    if (size[1] <= 0 || size[2] <= 0) $fatal(1, "no output tone at %g V a tone", tone_v);
    total_dbm = 10.0 * $log10((size[1] * size[1] + size[2] * size[2]) / (2.0 * LOAD) / 1e-3);
    // the larger product against the smaller tone
    imd3_dbc = 20.0 * $log10((size[0] > size[3] ? size[0] : size[3]) / (size[1] < size[2] ? size[1] : size[2]));
  endtask

  // two-tone level sweep up to a peak envelope at full drive
  task automatic imd3(input int file, input real supply);
    real total_dbm, imd3_dbc;
    vdd = supply;
    for (int step = 0; step <= 54; step++) begin
      two_tone(emf(-30.0 + 0.5 * step) / 2.0, total_dbm, imd3_dbc);
      $fwrite(file, "%.2f,%.4f,%.3f\n", supply, total_dbm, imd3_dbc);
    end
  endtask

  initial begin
    int sweep_file, imd3_file;
    for (int n = 0; n < POINTS; n++) begin
      unit_re[n] = $cos(2.0 * PI * n / POINTS);
      unit_im[n] = $sin(2.0 * PI * n / POINTS);
    end
    #1;
    sweep_file = $fopen("model_sweep.csv", "w");
    imd3_file = $fopen("model_imd3.csv", "w");
    if (sweep_file == 0 || imd3_file == 0) $fatal(1, "cannot write the model's csv files");
    $fwrite(sweep_file, "vdd_v,drive_dbm,pout_dbm,gain_db,phase_deg,pae_pct,idd_ma,peak_idc_ma,main_idc_ma\n");
    $fwrite(imd3_file, "vdd_v,pout_total_dbm,imd3_dbc\n");
    foreach (supplies[k]) begin
      sweep(sweep_file, supplies[k]);
      imd3(imd3_file, supplies[k]);
    end
    $fclose(sweep_file);
    $fclose(imd3_file);
    drive_v = FULL_DRIVE;
    drive_deg = 0;
    foreach (supplies[k]) begin
      vdd = supplies[k];
      #1;
      $display("model at %.1f V: %.2f dBm at full drive, %.2f mA", vdd, dbm(out_v), 1e3 * idd_a);
    end
    $finish;
  end

endmodule
