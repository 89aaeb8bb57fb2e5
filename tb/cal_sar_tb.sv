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

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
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

  cal_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .cal_done(cal_done));

  always #(PERIOD / 2) clk = ~clk;

  // the replica is above target from code threshold up; the result is read at the rising edge
  always @(negedge clk) begin
    toggle <= ~toggle;
    case (behaviour)
      STUCK_LOW:      cmp <= 1'b0;
      STUCK_HIGH:     cmp <= 1'b1;
      ALTERNATE:      cmp <= toggle;
      EDGE_NOISE:     cmp <= (code == threshold) ? ($random(seed) & 1) : (code > threshold);
      LATE_REFERENCE: cmp <= (cycles < late_cycles) ? 1'b0 : (code >= threshold);
      default:        cmp <= (code >= threshold);
    endcase
  end

  always @(posedge clk) if (rst_n) cycles <= cycles + 1;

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

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
