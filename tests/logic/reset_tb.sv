// reset_tb: the Icarus reset test of odtap_ctrl (run by benches/logic_bench.py).
//
// 1. rst_n low with every other input unknown (X), REF (the port ref) and pclk unknown too;
// 2. the inputs known, REF running (5 ns, 200 MHz) and pclk running (7.519 ns, 133 MHz, unrelated
//    to REF), rst_n still low;
// 3. rst_n released (high), 24 REF cycles on (two for the divider's reset synchroniser, then
//    eleven cycles of the logic's clock, REF / 2).
// At the end of each step it prints every output bit (%b shows X and Z as x and z) on a line
//   RESET_CHECK <point> <bits>   (reg_rdata, band, cp_trim, cp_comp, vctrl_rst, pfd_en, locked,
//                                 lock_lost, search_fail, ref_lost: 20 bits)
// and RESET_DONE at the end; benches/logic_bench.py counts the unknown bits.
`timescale 1ns / 1ps

module reset_tb;
  logic       ref_in, rst_n, reg_we, pclk, pclk_run;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [3:0] samp;
  logic [1:0] vwin;
  wire  [7:0] reg_rdata;
  wire  [1:0] band;
  wire  [2:0] cp_trim;
  wire        cp_comp, vctrl_rst, pfd_en, locked, lock_lost, search_fail, ref_lost;

  odtap_ctrl dut (
      .\ref (ref_in), .rst_n(rst_n), .pclk(pclk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata), .samp(samp), .vwin(vwin), .band(band), .cp_trim(cp_trim), .cp_comp(cp_comp),
      .vctrl_rst(vctrl_rst), .pfd_en(pfd_en), .locked(locked), .lock_lost(lock_lost),
      .search_fail(search_fail), .ref_lost(ref_lost));

  wire [19:0] outs = {reg_rdata, band, cp_trim, cp_comp, vctrl_rst, pfd_en, locked, lock_lost,
                      search_fail, ref_lost};

  // the host's clock, once started
  always begin
    #3.7595 if (pclk_run) pclk = ~pclk;
  end

  // n REF cycles (5 ns each)
  task automatic ref_cycles(input int n);
    repeat (n) begin
      #2.5 ref_in = 1'b1;
      #2.5 ref_in = 1'b0;
    end
  endtask

  initial begin
    ref_in    = 1'bx;
    pclk      = 1'bx;
    pclk_run  = 1'b0;
    rst_n     = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 4'bxxxx;
    reg_wdata = 8'hxx;
    samp      = 4'bxxxx;
    vwin      = 2'bxx;
    #1 rst_n = 1'b0;
    #20 $display("RESET_CHECK reset_inputs_x %b", outs);
    ref_in    = 1'b0;
    pclk      = 1'b0;
    pclk_run  = 1'b1;
    reg_we    = 1'b0;
    reg_addr  = 4'h0;
    reg_wdata = 8'h00;
    samp      = 4'b0000;
    vwin      = 2'b10;      // HI: VRST holds VCTRL above the window
    ref_cycles(8);
    #1 $display("RESET_CHECK reset_inputs_known %b", outs);
    rst_n = 1'b1;
    ref_cycles(24);
    #1 $display("RESET_CHECK after_release %b", outs);
    $display("RESET_DONE");
    $finish;
  end
endmodule
