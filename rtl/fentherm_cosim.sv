// fentherm_ctrl on one input and one output vector for ngspice's d_cosim

module fentherm_cosim (
    input  logic [5:0]  inputs,
    output logic [13:0] outputs
);

  // d_cosim takes the most significant bit first, so the instance lists
  // [clk rst_n en win_sel clk_ref clk_ptat] and [en_a data_valid count11 ... count0].
  fentherm_ctrl controller (
      .clk       (inputs[5]),
      .rst_n     (inputs[4]),
      .en        (inputs[3]),
      .win_sel   (inputs[2]),
      .clk_ref   (inputs[1]),
      .clk_ptat  (inputs[0]),
      .en_a      (outputs[13]),
      .data_valid(outputs[12]),
      .count     (outputs[11:0])
  );

endmodule
