// armox control reset test

`timescale 1ns / 1ps

module armox_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_i = 1'b1;
    logic       track_i = 1'b0;
    logic       cmp_i = 1'b0;
    logic       az1, az2, ph_sens, ph_gnd;
    logic [7:0] dac;
    logic       ramp_rst, wide, latch_en;
    logic [9:0] code;
    logic [7:0] baseline;
    logic       range_o, valid, ovr, udr;

    armox_ctrl dut (
        .clk, .rst_n, .range_i, .track_i, .cmp_i,
        .az1, .az2, .ph_sens, .ph_gnd, .dac, .ramp_rst, .wide, .latch_en,
        .code, .baseline, .range_o, .valid, .ovr, .udr
    );

    always #25 clk = ~clk;

    // outputs in port order, with their names and widths
    localparam int WIDTH = 37;
    wire [WIDTH-1:0] outputs = {az1, az2, ph_sens, ph_gnd, dac, ramp_rst, wide, latch_en,
                                code, baseline, range_o, valid, ovr, udr};
    string names [14] = '{"az1", "az2", "ph_sens", "ph_gnd", "dac", "ramp_rst", "wide",
                          "latch_en", "code", "baseline", "range_o", "valid", "ovr", "udr"};
    int widths [14] = '{1, 1, 1, 1, 8, 1, 1, 1, 10, 8, 1, 1, 1, 1};

    logic [WIDTH-1:0] held, released;
    int unknowns = 0;
    int top;

    initial begin
        // Hold reset for four clocks with the inputs known
        $display("armox_ctrl_reset_tb: reset held for 4 clocks, range_i 1, track_i 0, cmp_i 0");
        repeat (4) @(negedge clk);
        held = outputs;

        // Release it and let one clock pass
        rst_n = 1'b1;
        @(negedge clk);
        released = outputs;

        // Count the bits unknown at either instant
        top = WIDTH;
        for (int i = 0; i < 14; i++) begin
            for (int j = widths[i] - 1; j >= 0; j--) begin
                top--;
                if ($isunknown(held[top]) || $isunknown(released[top])) begin
                    unknowns++;
                    $display("unknown: %s[%0d] is %b in reset, %b after release", names[i], j, held[top], released[top]);
                end
            end
        end
        if (top != 0)
            $fatal(1, "armox_ctrl_reset_tb: output widths add up to %0d bits, not %0d", WIDTH - top, WIDTH);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
