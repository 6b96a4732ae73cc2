// armox control for d_cosim

// vlnggen reorders ports, so the co-simulation sees one input vector and two
// output vectors, each of at most 32 bits because the d_cosim shim shifts a
// 32-bit int. The Makefile checks the order that vlnggen wrote.
module armox_ctrl_cosim (
    input  logic [4:0]  pins_in,
    output logic [14:0] switches,
    output logic [21:0] result
);

    armox_ctrl control (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .range_i  (pins_in[2]),
        .track_i  (pins_in[3]),
        .cmp_i    (pins_in[4]),
        .az1      (switches[0]),
        .az2      (switches[1]),
        .ph_sens  (switches[2]),
        .ph_gnd   (switches[3]),
        .dac      (switches[11:4]),
        .ramp_rst (switches[12]),
        .wide     (switches[13]),
        .latch_en (switches[14]),
        .code     (result[9:0]),
        .baseline (result[17:10]),
        .range_o  (result[18]),
        .valid    (result[19]),
        .ovr      (result[20]),
        .udr      (result[21])
    );

endmodule
