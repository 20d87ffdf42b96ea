// ----------------------------------------------------------------------------
// popsca_ctrl_cosim.sv  single-vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its input and output lists onto the port bits MSB first, so
// the order below must match the adc_bridge and dac_bridge lists in logic.
module popsca_ctrl_cosim (
    input  logic [8:0]  inputs,
    output logic [23:0] outputs
);

    popsca_ctrl ctrl (
        .clk        (inputs[8]),
        .rst_n      (inputs[7]),
        .comp       (inputs[6]),
        .cal_en     (inputs[5]),
        .trim_set   (inputs[4:0]),
        .csa_rst    (outputs[23]),
        .pdh_rst    (outputs[22]),
        .pdh_hold   (outputs[21]),
        .ramp_arm   (outputs[20]),
        .ramp_run   (outputs[19]),
        .inj        (outputs[18]),
        .tp_rst     (outputs[17]),
        .bl_fast    (outputs[16]),
        .trim       (outputs[15:11]),
        .code       (outputs[10:3]),
        .valid      (outputs[2]),
        .cal_busy   (outputs[1]),
        .cal_pinned (outputs[0])
    );

endmodule
