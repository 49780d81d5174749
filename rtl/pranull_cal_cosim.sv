// Calibration logic for d_cosim
`timescale 1ns / 1ps

module pranull_cal_cosim (
    input  logic [11:0] pins_in,
    output logic [10:0] pins_out
);

  // Pack ports into one vector each because vlnggen reorders ports
  // The first node of a d_cosim port list is the vector's top bit.
  pranull_cal calibration (
      .clk       (pins_in[11]),
      .en        (pins_in[10]),
      .mode      (pins_in[9]),
      .hold      (pins_in[8]),
      .idle      (pins_in[7]),
      .comp      (pins_in[6]),
      .code_in   (pins_in[5:0]),
      .code      (pins_out[10:5]),
      .done      (pins_out[4]),
      .fault     (pins_out[3]),
      .analog_en (pins_out[2]),
      .shift_up  (pins_out[1]),
      .shift_down(pins_out[0])
  );

endmodule
