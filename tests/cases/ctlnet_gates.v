/* Gate netlist for the ctlnet tests, pins in another order than the kit's */

module ctlnet_case(clock, reset_n, data, out, out_n);
  input clock;
  wire clock;
  input reset_n;
  wire reset_n;
  input data;
  wire data;
  output out;
  wire out;
  output out_n;
  wire out_n;
  wire [1:0] stage;
  wire \odd.name ;
  sky130_fd_sc_hd__dfrtp_1 flop (
    .Q(stage[0]),
    .RESET_B(reset_n),
    .D(data),
    .CLK(clock)
  );
  sky130_fd_sc_hd__nand2_1 gate (
    .Y(\odd.name ),
    .B(stage[0]),
    .A(1'h1)
  );
  sky130_fd_sc_hd__inv_1 inverter (
    .Y(stage[1]),
    .A(\odd.name )
  );
  assign out = stage[1];
  assign out_n = \odd.name ;
endmodule
