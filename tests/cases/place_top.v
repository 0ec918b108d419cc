// One bias_driver between top-level ports, for layout/place_check.tcl. The pair cross_west to
// cross_east is a feed-through across the floorplan: its route shows whether a router crosses
// the macro.
module place_top (
    input  wire iref,
    input  wire pd,
    output wire line,
    input  wire sense,
    input  wire cross_west,
    output wire cross_east
);

  wire VDD;
  wire VSS;

  bias_driver u_bias (
      .vdd  (VDD),
      .vss  (VSS),
      .iref (iref),
      .pd   (pd),
      .line (line),
      .sense(sense)
  );

  assign cross_east = cross_west;

endmodule
