// Mode decoder of the front-end: gain-mode enables with their complements.
module ctrl (
  input  logic hg,      // 1 selects the LNA path
  input  logic en,      // 0 powers the front-end down
  output logic hg_en,
  output logic hg_enb,
  output logic lg_en,
  output logic lg_enb
);

  // en gates both modes, so a floating hg can never enable a path in power-down
  assign hg_en  = hg & en;
  assign lg_en  = ~hg & en;
  assign hg_enb = ~hg_en;
  assign lg_enb = ~lg_en;

endmodule
