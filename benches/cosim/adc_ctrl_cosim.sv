// The controller's ports packed into vectors for d_cosim. ivlng passes ports of at
// most 32 bits correctly (wider ones come out word-swapped, and over 64 bits the run
// hangs), so each set of trim codes leaves in two halves.

`timescale 1ns / 1ps

module adc_ctrl_cosim (
    input  logic [22:0] digital_in,
    output logic [25:0] control_out,
    output logic [31:0] trim_high,
    output logic [31:0] trim_low,
    output logic [31:0] ctrim_high,
    output logic [31:0] ctrim_low
);

    adc_ctrl controller (
        .clk    (digital_in[0]),
        .rst_n  (digital_in[1]),
        .fine   (digital_in[17:2]),
        .coarse (digital_in[22:18]),
        .dout   (control_out[5:0]),
        .done   (control_out[6]),
        .cal    (control_out[7]),
        .dec    (control_out[8]),
        .sel    (control_out[24:9]),
        .calc   (control_out[25]),
        .trim   ({trim_high, trim_low}),
        .ctrim  ({ctrim_high, ctrim_low})
    );

endmodule
