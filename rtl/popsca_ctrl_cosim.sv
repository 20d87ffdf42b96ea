// ----------------------------------------------------------------------------
// popsca_ctrl_cosim.sv  single-vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its input and output lists onto the port bits MSB first, so
// the order below must match the adc_bridge and dac_bridge lists in logic.
module popsca_ctrl_cosim (
    input  logic [8:0]  inputs,
    output logic [20:0] outputs
);

    popsca_ctrl ctrl (
        .clk      (inputs[8]),
        .rst_n    (inputs[7]),
        .comp     (inputs[6]),
        .cal_en   (inputs[5]),
        .trim_set (inputs[4:0]),
        .csa_rst  (outputs[20]),
        .pdh_rst  (outputs[19]),
        .pdh_hold (outputs[18]),
        .ramp_arm (outputs[17]),
        .ramp_run (outputs[16]),
        .inj      (outputs[15]),
        .tp_rst   (outputs[14]),
        .trim     (outputs[13:9]),
        .code     (outputs[8:1]),
        .valid    (outputs[0])
    );

endmodule
