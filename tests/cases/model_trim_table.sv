// test input of tests/test_model_bench.py: a trim table in the form rtl/odtap_ctrl.sv gives it
module trim_table_case;
  localparam logic [2:0] TRIM_RESET_B0 = 3'd4;  // trim table: band 00
  localparam logic [2:0] TRIM_RESET_B1 = 3'd5;  // trim table: band 01
  localparam logic [2:0] TRIM_RESET_B2 = 3'd4;  // trim table: band 10
  localparam logic [2:0] TRIM_RESET_B3 = 3'd4;  // trim table: band 11
endmodule
