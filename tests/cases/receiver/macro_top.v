// A small design that places the macro with a few of its input pins connected
module receiver_top (clk, csb, d0, d5, a3);
  input clk, csb, d0, d5, a3;

  sky130_sram_1kbyte_1rw1r_32x256_8 u_macro (
    .clk0(clk),
    .csb0(csb),
    .din0({26'b0, d5, 4'b0, d0}),
    .addr0({4'b0, a3, 3'b0})
  );
endmodule
