// Bench reference of benches/harness.spice: 20 uA with 1 MOhm across it, from vdd
always @(viref or vdd) iref = 20e-6 + (vdd - viref) / 1e6;
