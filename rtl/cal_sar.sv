// bias calibration search
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       ref_ok,
    output logic [5:0] code,
    output logic       cal_done
);

  localparam logic [5:0] MIDSCALE = 6'd32;

  // cycle after reset release; code is set at the start of a cycle and the
  // comparator result of cycle n is taken at the edge that ends cycle n
  logic [5:0] cycle;
  logic [5:0] result;
  logic       below_ok;

  // ref_ok comes from the analog detector with no relation to clk. Its first
  // sample taken after reset reaches the search at the edge that ends cycle 2;
  // cycles 0 and 1 before it only settle at mid-scale, so the hold starts there.
  logic [1:0] ref_sync;
  logic       ref_present;
  logic       sync_filled;
  logic       hold;

  logic [5:0] bit_mask;
  logic [5:0] decided;
  logic [5:0] code_down;
  logic [5:0] code_up;

  assign bit_mask  = MIDSCALE >> ((cycle - 6'd4) >> 2);
  assign decided   = cmp ? (code & ~bit_mask) : code;
  assign code_down = (decided == 6'd0) ? 6'd0 : decided - 6'd1;
  assign code_up   = (result >= 6'd62) ? 6'd63 : result + 6'd2;

  assign ref_present = ref_sync[1];
  assign hold        = sync_filled && !ref_present;

  // two flip-flops against metastability
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_sync    <= 2'b00;
      sync_filled <= 1'b0;
    end else begin
      ref_sync <= {ref_sync[0], ref_ok};
      if (cycle == 6'd1) sync_filled <= 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= 6'd0;
      code     <= MIDSCALE;
      result   <= 6'd0;
      below_ok <= 1'b0;
      cal_done <= 1'b0;
    end else if (!cal_done && hold) begin
      // reference missing: search held at its start
      cycle    <= 6'd0;
      code     <= MIDSCALE;
      result   <= 6'd0;
      below_ok <= 1'b0;
    end else if (!cal_done) begin
      cycle <= cycle + 6'd1;

      // bits, msb first: set, settle, settle, compare
      if (cycle >= 6'd7 && cycle <= 6'd23 && cycle[1:0] == 2'b11) begin
        code <= decided | (bit_mask >> 1);
      end
      if (cycle == 6'd27) begin
        result <= decided;
        code   <= code_down;
      end

      // bracket check: code-1 must read below, code+2 above
      if (cycle == 6'd31) begin
        below_ok <= ~cmp;
        code     <= code_up;
      end
      if (cycle == 6'd35) begin
        if (below_ok && cmp) begin
          cal_done <= 1'b1;
          code     <= result;
        end else begin
          cycle    <= 6'd0;
          code     <= MIDSCALE;
          below_ok <= 1'b0;
        end
      end
    end
  end

endmodule
