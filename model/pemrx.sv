// every real parameter defaults to nan, so an instance whose block runs did not set it fails
module pemrx #(
  parameter int  base_units = 0,
  parameter real switch_loss_db = 0.0 / 0.0,
  parameter real lna_gain_db = 0.0 / 0.0,
  parameter real k = 0.0 / 0.0,
  parameter real noise_factor_full = 0.0 / 0.0,
  parameter real partition = 0.0 / 0.0,
  parameter real tx_loss_db = 0.0 / 0.0,
  parameter real isolation_db = 0.0 / 0.0
) (
  input  logic       txen,
  input  logic [4:0] trim,
  output real        gain_db,
  output real        nf_db,
  output real        il_db,
  output real        iso_db
);

  real nan;
  initial nan = 0.0 / 0.0;

  initial begin
    if (base_units <= 0)
      $fatal(1, "pemrx: base_units is not set");
    if (switch_loss_db != switch_loss_db || lna_gain_db != lna_gain_db || k != k
        || noise_factor_full != noise_factor_full || partition != partition
        || tx_loss_db != tx_loss_db || isolation_db != isolation_db)
      $fatal(1, "pemrx: a parameter is not set");
  end

  // loaded steering fraction
  function automatic real fraction(input int code);
    real on;
    on = base_units + code;
    return on / (on + (31 - code) * (1.0 + k * on));
  endfunction

  // partition noise of the steered-off units
  function automatic real noise_factor(input int code);
    return noise_factor_full + partition * (31 - code) / real'(base_units + code);
  endfunction

  // one call a signal: icarus 13 calls a known concatenation unknown
  wire unknown = $isunknown(txen) || $isunknown(trim);

  assign gain_db = unknown || txen ? nan : lna_gain_db - switch_loss_db + 20.0 * $log10(fraction(trim));
  assign nf_db   = unknown || txen ? nan : 10.0 * $log10(noise_factor(trim));
  assign il_db   = unknown || !txen ? nan : tx_loss_db;
  assign iso_db  = unknown || !txen ? nan : isolation_db;

  always @(txen, trim)
    if ($isunknown(txen) || $isunknown(trim))
      $error("pemrx: unknown bit on txen or trim (txen %b, trim %b), outputs are nan", txen, trim);

endmodule
