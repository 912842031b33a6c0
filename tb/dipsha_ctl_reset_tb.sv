// Reset test of the control logic
`timescale 1ns/1ps

module dipsha_ctl_reset_tb;

  localparam real PERIOD = 1000.0 / 60.0;

  logic ck = 1'b0;
  logic rst_n;
  logic trim_x;
  logic trim_y;
  wire  rst_sync_n, trim_x_q, trim_y_q, ready;
  int   failures = 0;
  int   edges = 0;

  dipsha_ctl dut (.ck, .rst_n, .trim_x, .trim_y, .rst_sync_n, .trim_x_q, .trim_y_q, .ready);

  // Drive ck with edges at their 50 ps midpoints
  initial
    for (int n = 0; ; n++) begin
      #(n * PERIOD + 0.05 - $realtime) ck = 1'b1;
      #((n + 0.5) * PERIOD + 0.05 - $realtime) ck = 1'b0;
    end

  // Check every output at every ck edge after the first. Icarus 13's $isunknown reports known
  // values as unknown, so the reduction XOR stands in for it.
  always @(ck) begin
    edges++;
    if (edges > 1 && ^{rst_sync_n, trim_x_q, trim_y_q, ready} === 1'bx) begin
      failures++;
      $display("reset: unknown output at %0.3f ns, edge %0d: rst_sync_n=%b trim_x_q=%b trim_y_q=%b ready=%b",
               $realtime, edges, rst_sync_n, trim_x_q, trim_y_q, ready);
    end
  end

  // Drive the inputs at time 0 once every process waits, so that the flops see rst_n fall
  initial begin
    #0;
    rst_n = 1'b0;
    trim_x = 1'b1;
    trim_y = 1'b0;
  end

  // Hold reset, release while ck is high, then reset again during the count and after ready
  initial begin
    #(4 * PERIOD + 4.0) rst_n = 1'b1;
    #(10 * PERIOD) trim_x = 1'b0;
    #(20 * PERIOD + 3.0) rst_n = 1'b0;
    trim_y = 1'b1;
    #(2 * PERIOD) rst_n = 1'b1;
    #(80 * PERIOD) rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    #(10 * PERIOD);
    if (edges < 200) begin
      failures++;
      $display("reset: only %0d ck edges seen", edges);
    end
    $display("reset: %0d ck edges checked", edges - 1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
