// known answers from hand arithmetic on the equations, with made-up parameters
module pemrx_tb;

  logic txen;
  logic [4:0] trim;
  real gain_db, nf_db, il_db, iso_db;
  int checks = 0;
  int failures = 0;
  int unknown_events = 0;
  real previous_gain, previous_nf, gain_15;

  pemrx #(
    .base_units(19), .switch_loss_db(0.8), .lna_gain_db(14.0), .k(0.0015),
    .noise_factor_full(1.8), .partition(0.3), .tx_loss_db(1.2), .isolation_db(26.0)
  ) dut (.*);

  function automatic bit is_nan(input real x);
    return x != x;
  endfunction

  task automatic near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (is_nan(got) || got - want > tolerance || want - got > tolerance) begin
      failures++;
      $display("pemrx_tb: FAIL %s: %f, expected %f", what, got, want);
    end
  endtask

  task automatic truth(input string what, input bit condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("pemrx_tb: FAIL %s", what);
    end
  endtask

  task automatic all_nan(input string what);
    truth({what, ": gain is nan"}, is_nan(gain_db));
    truth({what, ": noise figure is nan"}, is_nan(nf_db));
    truth({what, ": insertion loss is nan"}, is_nan(il_db));
    truth({what, ": isolation is nan"}, is_nan(iso_db));
  endtask

  initial begin
    // full code: fraction 1
    {txen, trim} = {1'b0, 5'd31};
    #1 near("gain at code 31", gain_db, 13.2, 1e-9);
    near("noise figure at code 31", nf_db, 2.5527, 1e-4);
    truth("receive: insertion loss is nan", is_nan(il_db));
    truth("receive: isolation is nan", is_nan(iso_db));

    // code 0: 19 / (19 + 31 (1 + 0.0015 * 19)) = 0.373402, F = 1.8 + 0.3 * 31 / 19
    trim = 5'd0;
    #1 near("gain at code 0", gain_db, 14.0 - 0.8 - 8.5566, 1e-3);
    near("noise figure at code 0", nf_db, 3.5974, 1e-3);

    // every code: gain rises and noise figure falls with the code
    trim = 5'd0;
    #1 previous_gain = gain_db;
    previous_nf = nf_db;
    for (int code = 1; code < 32; code++) begin
      trim = code[4:0];
      #1 truth($sformatf("gain rises at code %0d", code), gain_db > previous_gain);
      truth($sformatf("noise figure falls at code %0d", code), nf_db < previous_nf);
      truth($sformatf("step under 1 dB at code %0d", code), gain_db - previous_gain < 1.0);
      previous_gain = gain_db;
      previous_nf = nf_db;
    end

    // mode changes
    trim = 5'd15;
    #1 gain_15 = gain_db;
    txen = 1'b1;
    #1 near("transmit insertion loss", il_db, 1.2, 1e-9);
    near("transmit isolation", iso_db, 26.0, 1e-9);
    truth("transmit: gain is nan", is_nan(gain_db));
    truth("transmit: noise figure is nan", is_nan(nf_db));
    trim = 5'd3;
    #1 near("transmit insertion loss at another code", il_db, 1.2, 1e-9);
    trim = 5'd15;
    txen = 1'b0;
    #1 near("gain back in receive", gain_db, gain_15, 1e-12);

    // unknown bits: nan and a message, never a number
    txen = 1'bx;
    unknown_events++;
    #1 all_nan("txen x");
    txen = 1'b0;
    trim = 5'b0z011;
    unknown_events++;
    #1 all_nan("trim bit 3 z in receive");
    {txen, trim} = {1'b1, 5'b1000x};
    unknown_events++;
    #1 all_nan("trim bit 0 x in transmit");
    {txen, trim} = {1'b0, 5'd15};
    #1 near("gain after the unknown bits", gain_db, gain_15, 1e-12);

    $display("pemrx_tb: expect %0d unknown-input messages", unknown_events);
    $display("pemrx_tb: %0d checks, %0d failed", checks, failures);
    $finish;
  end

endmodule
