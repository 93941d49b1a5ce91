// Self-checking testbench of the mode decoder, with the power-down reset test.
module ctrl_tb;

  logic hg, en;
  logic hg_en, hg_enb, lg_en, lg_enb;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  // Every pair {hg, en}, with x and z for an open or undriven pin
  logic [1:0] states [16] = '{
    2'b00, 2'b01, 2'b10, 2'b11,
    2'b0x, 2'b0z, 2'b1x, 2'b1z,
    2'bx0, 2'bz0, 2'bx1, 2'bz1,
    2'bxx, 2'bzz, 2'bxz, 2'bzx
  };

  ctrl dut (
    .hg(hg),
    .en(en),
    .hg_en(hg_en),
    .hg_enb(hg_enb),
    .lg_en(lg_en),
    .lg_enb(lg_enb)
  );

  // REFERENCE MODEL
  // Bits are {hg_en, hg_enb, lg_en, lg_enb}. The care mask leaves out the outputs that an
  // unknown enable leaves open, and keeps the ones that a known gain pin fixes by itself.
  function automatic logic [3:0] expected(input logic hg_in, input logic en_in);
    if (en_in === 1'b0) return 4'b0101;
    if (en_in === 1'b1 && hg_in === 1'b1) return 4'b1001;
    if (en_in === 1'b1 && hg_in === 1'b0) return 4'b0110;
    if (hg_in === 1'b1) return 4'bxx01;
    if (hg_in === 1'b0) return 4'b01xx;
    return 4'bxxxx;
  endfunction

  function automatic logic [3:0] care(input logic hg_in, input logic en_in);
    if (en_in === 1'b0 || en_in === 1'b1) return 4'b1111;
    if (hg_in === 1'b1) return 4'b0011;
    if (hg_in === 1'b0) return 4'b1100;
    return 4'b0000;
  endfunction

  // CHECKS
  // An enabled decoder with an unknown gain pin must show unknown outputs, so a silent choice of
  // mode fails here.
  task automatic check_outputs();
    logic [3:0] got, want, mask;
    string names [4] = '{"hg_en", "hg_enb", "lg_en", "lg_enb"};
    got = {hg_en, hg_enb, lg_en, lg_enb};
    want = expected(hg, en);
    mask = care(hg, en);
    for (int i = 0; i < 4; i++) begin
      if (!mask[3 - i]) continue;
      checks++;
      if (got[3 - i] === want[3 - i])
        $display("check hg=%b en=%b output=%s got=%b expected=%b pass", hg, en, names[i], got[3 - i], want[3 - i]);
      else begin
        failures++;
        $display("check hg=%b en=%b output=%s got=%b expected=%b FAIL", hg, en, names[i], got[3 - i], want[3 - i]);
      end
    end
  endtask

  task automatic reset_sample();
    logic [3:0] got;
    int unknowns = 0;
    got = {hg_en, hg_enb, lg_en, lg_enb};
    for (int i = 0; i < 4; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) unknowns++;
    reset_unknowns += unknowns;
    $display("reset hg=%b en=%b hg_en=%b hg_enb=%b lg_en=%b lg_enb=%b unknowns=%0d",
             hg, en, hg_en, hg_enb, lg_en, lg_enb, unknowns);
    check_outputs();
  endtask

  // SEQUENCE
  initial begin
    // RESET TEST
    // en is driven low at once while hg is left at its start-up x, as for a floating pin.
    en = 1'b0;
    #1 reset_sample();
    hg = 1'bz;
    #1 reset_sample();
    hg = 1'b1;
    en = 1'b1;
    #1 en = 1'b0;
    #1 reset_sample();
    hg = 1'bx;
    #1 reset_sample();

    // EVERY INPUT STATE
    foreach (states[s]) begin
      {hg, en} = states[s];
      #1 check_outputs();
      // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so
      // the reduction XOR tests for an unknown pin.
      if (^{hg, en} !== 1'bx)
        $display("state hg=%b en=%b hg_en=%b hg_enb=%b lg_en=%b lg_enb=%b",
                 hg, en, hg_en, hg_enb, lg_en, lg_enb);
    end

    $display("summary checks=%0d failures=%0d reset_unknowns=%0d", checks, failures, reset_unknowns);
    $finish(0);
  end

endmodule
