// reset test: every output known from reset on, inputs unknown until reset
`timescale 1ns / 1ps

module cal_sar_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] code;
  logic       cal_done;
  int unknown_outputs = 0;
  int samples = 0;

  cal_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .cal_done(cal_done));

  task automatic sample;
    samples++;
    if ($isunknown(code) || $isunknown(cal_done)) begin
      unknown_outputs++;
      $display("unknown output after %0d samples: code %b, cal_done %b", samples, code, cal_done);
    end
  endtask

  initial begin
    clk = 1'bx;
    cmp = 1'bx;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #1 sample();

    // clock runs with the comparator still unknown, reset held
    clk = 1'b0;
    repeat (4) begin
      #125 clk = 1'b1;
      #1 sample();
      #124 clk = 1'b0;
    end

    // release, comparator known, then long enough for a whole search
    cmp = 1'b0;
    rst_n = 1'b1;
    repeat (100) begin
      #125 clk = 1'b1;
      cmp = ~cmp;
      #1 sample();
      #124 clk = 1'b0;
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
