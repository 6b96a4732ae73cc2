// armox_ctrl activity replay

`timescale 1ns / 1ps

module armox_ctrl_activity_tb;

    localparam realtime PERIOD        = 50.0;
    localparam realtime RESET_RELEASE = 2030.0;
    localparam int      MAX_EDGES     = 8192;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_i = 1'b0;
    logic       az1, az2, ph_sens, ph_gnd, ramp_rst, wide, latch_en;
    logic [7:0] dac;
    logic [9:0] code;
    logic [7:0] baseline;
    logic       range_o, valid, ovr, udr;

    logic       cmp_bits [0:MAX_EDGES - 1];
    string      cmp_file, vcd_file;
    longint     start_ps, end_ps;
    int         edge_index = 0;

    armox_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_i  (1'b0),
        .track_i  (1'b0),
        .cmp_i    (cmp_i),
        .az1      (az1),
        .az2      (az2),
        .ph_sens  (ph_sens),
        .ph_gnd   (ph_gnd),
        .dac      (dac),
        .ramp_rst (ramp_rst),
        .wide     (wide),
        .latch_en (latch_en),
        .code     (code),
        .baseline (baseline),
        .range_o  (range_o),
        .valid    (valid),
        .ovr      (ovr),
        .udr      (udr)
    );

    // Rise on every multiple of the period, as the bench's clock does
    always begin
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 2);
    end

    initial begin
        #RESET_RELEASE rst_n = 1'b1;
    end

    // Present each edge's latch output from the falling edge before it.
    // Before reset is released the logic ignores cmp_i, so it stays low.
    always @(negedge clk) begin
        edge_index = edge_index + 1;
        if ($realtime + PERIOD / 2 > RESET_RELEASE) begin
            if (edge_index >= MAX_EDGES || cmp_bits[edge_index] === 1'bx) begin
                $display("Error: no latch output for the edge at %0t", $realtime + PERIOD / 2);
                $fatal(1);
            end
            cmp_i = cmp_bits[edge_index];
        end
    end

    // Report each result with its strobe. Every flop switches 1 ns after the
    // edge and the gates have no delay, so the register is whole 0.1 ns later,
    // inside the window that ends with the +50 mV strobe.
    always @(posedge valid) begin : report
        realtime strobe;
        strobe = $realtime;
        #0.1;
        $display("result at %0t: code %0d, baseline %0d, range %0d, ovr %0d, udr %0d",
                 strobe, code, baseline, range_o, ovr, udr);
    end

    initial begin
        $timeformat(-12, 0, " ps", 0);
        if (!$value$plusargs("cmp=%s", cmp_file) || !$value$plusargs("vcd=%s", vcd_file)
                || !$value$plusargs("start_ps=%d", start_ps) || !$value$plusargs("end_ps=%d", end_ps)) begin
            $display("Error: give +cmp=FILE +vcd=FILE +start_ps=N +end_ps=N");
            $fatal(1);
        end
        $readmemb(cmp_file, cmp_bits);
        $display("replaying %s, dumping from %0d to %0d ps", cmp_file, start_ps, end_ps);

        // Dump the design over the window only
        #(start_ps / 1000.0);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #((end_ps - start_ps) / 1000.0);

        // Mark the window's end with every value unchanged
        $dumpall;
        $display("window done at %0t", $realtime);
        $finish;
    end

endmodule
