// reset test: every output known from reset on, inputs unknown until reset
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam int UNKNOWN = 0;
  localparam int IDEAL = 1;
  localparam int TOGGLE = 2;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       ref_ok;
  logic [5:0] code;
  logic       cal_done;
  int unknown_outputs = 0;
  int samples = 0;
  int comparator = UNKNOWN;

  cal_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .ref_ok(ref_ok), .code(code), .cal_done(cal_done));

  task automatic sample;
    samples++;
    if ($isunknown(code) || $isunknown(cal_done)) begin
      unknown_outputs++;
      $display("unknown output after %0d samples at %0t: code %b, cal_done %b", samples, $time, code, cal_done);
    end
  endtask

  // the comparator answers on the falling edge, read on the next rising one
  task automatic run(input int count);
    repeat (count) begin
      #125 clk = 1'b1;
      #1 sample();
      #124 clk = 1'b0;
      case (comparator)
        IDEAL:   cmp = (code >= 6'd20);
        TOGGLE:  cmp = ~cmp;
        default: cmp = 1'bx;
      endcase
      #1 sample();
    end
  endtask

  // asserted off the clock edge, comparator unknown while held
  task automatic reset(input int count);
    #60 rst_n = 1'b0;
    comparator = UNKNOWN;
    cmp = 1'bx;
    #1 sample();
    run(count);
  endtask

  task automatic release_reset(input int mode);
    comparator = mode;
    ref_ok = 1'b1;
    cmp = (mode == TOGGLE) ? 1'b0 : (code >= 6'd20);
    rst_n = 1'b1;
    #1 sample();
  endtask

  initial begin
    clk = 1'bx;
    cmp = 1'bx;
    ref_ok = 1'bx;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #1 sample();

    // clock starts with the comparator still unknown, reset held
    clk = 1'b0;
    #1 sample();
    run(4);

    // reset again in the middle of a search
    release_reset(IDEAL);
    run(15);
    reset(3);

    // reference lost in the middle of a search, back after ten cycles
    release_reset(IDEAL);
    run(12);
    ref_ok = 1'b0;
    run(10);
    ref_ok = 1'b1;
    run(50);
    reset(3);

    // a whole search to cal_done, then reset again after done
    release_reset(IDEAL);
    run(50);
    if (cal_done !== 1'b1) $fatal(1, "cal_done not high before the reset after done");
    reset(3);

    // a comparator that never settles keeps the search restarting
    release_reset(TOGGLE);
    run(100);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
