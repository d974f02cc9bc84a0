`timescale 1ns / 1fs

module rcosc (
  input  logic [4:0] trim,
  output logic       clk
);

  `include "rcosc_params.svh"

  real threshold_high, threshold_low, swing_charge, charge_time, discharge_time;

  // clk is high while the capacitor charges (ph high, well on vss)
  initial begin
    clk = 1'b1;
    forever begin
      threshold_high = i_ref(trim) / gm_high(trim);
      threshold_low = i_ref(trim) / gm_low(trim);
      swing_charge = cap(trim) * (threshold_high - threshold_low);
      charge_time = (swing_charge + q_low(trim)) / i_charge(trim)
                    + delay_high(trim) + delay_low(trim) * i_discharge(trim) / i_charge(trim);
      discharge_time = (swing_charge + q_high(trim)) / i_discharge(trim)
                       + delay_low(trim) + delay_high(trim) * i_charge(trim) / i_discharge(trim);
      clk = 1'b1;
      #(charge_time * 1e9);
      clk = 1'b0;
      #(discharge_time * 1e9);
    end
  end

endmodule
