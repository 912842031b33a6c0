// DIPSHA control logic

module dipsha_ctl (
  input  logic ck,
  input  logic rst_n,
  input  logic trim_x,
  input  logic trim_y,
  output logic rst_sync_n,
  output logic trim_x_q,
  output logic trim_y_q,
  output logic ready
);

  logic       rst_meta_n;
  logic [6:0] count;

  // Synchronise the release of rst_n. Both flops clear at once, and rst_sync_n rises just
  // after the second ck rise, while ck is high, so the clock generator's divider loads at the
  // ck fall that follows with more than 2 ns to spare.
  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
    else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // Load the trim pins only in reset
  always_ff @(posedge ck)
    if (!rst_sync_n) {trim_x_q, trim_y_q} <= {trim_x, trim_y};

  // Count 64 ck rises after release, then stop
  always_ff @(posedge ck or negedge rst_sync_n)
    if (!rst_sync_n)    count <= '0;
    else if (!count[6]) count <= count + 7'd1;

  assign ready = count[6];

endmodule
