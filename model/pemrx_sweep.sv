// the model at every code in receive, then in transmit, for the model bench
module pemrx_sweep #(
  parameter int  base_units = 0,
  parameter real switch_loss_db = 0.0 / 0.0,
  parameter real lna_gain_db = 0.0 / 0.0,
  parameter real k = 0.0 / 0.0,
  parameter real noise_factor_full = 0.0 / 0.0,
  parameter real partition = 0.0 / 0.0,
  parameter real tx_loss_db = 0.0 / 0.0,
  parameter real isolation_db = 0.0 / 0.0
);

  logic txen;
  logic [4:0] trim;
  real gain_db, nf_db, il_db, iso_db;

  pemrx #(
    .base_units(base_units), .switch_loss_db(switch_loss_db), .lna_gain_db(lna_gain_db), .k(k),
    .noise_factor_full(noise_factor_full), .partition(partition),
    .tx_loss_db(tx_loss_db), .isolation_db(isolation_db)
  ) dut (.*);

  initial begin
    txen = 1'b0;
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      #1 $display("rx %0d %.6f %.6f", code, gain_db, nf_db);
    end
    txen = 1'b1;
    #1 $display("tx %.6f %.6f", il_db, iso_db);
    $finish;
  end

endmodule
