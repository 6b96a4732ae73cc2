// armox model sweeps: the control around the real-number model

`timescale 1ns / 1ps

module armox_sweep_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_i = 1'b0;
    logic       track_i = 1'b0;
    logic       cmp;
    logic       az1, az2, ph_sens, ph_gnd, ramp_rst, wide, latch_en;
    logic [7:0] dac;
    logic [9:0] code;
    logic [7:0] baseline;
    logic       range_o, valid, ovr, udr;
    real        vsens = 0.0;

    // The model has no start-up, so the wait after reset is cut to 16 clocks
    armox_ctrl #(.WAIT_CLOCKS(16)) control (
        .clk, .rst_n, .range_i, .track_i, .cmp_i(cmp),
        .az1, .az2, .ph_sens, .ph_gnd, .dac, .ramp_rst, .wide, .latch_en,
        .code, .baseline, .range_o, .valid, .ovr, .udr
    );

    armox_model channel (
        .clk, .az1, .az2, .ph_sens, .ph_gnd, .dac, .ramp_rst, .wide, .latch_en,
        .vsens, .cmp
    );

    always #25 clk = ~clk;

    // Wait for the next result, at most 2048 clocks
    task automatic next_result(output logic timed_out);
        timed_out = 1'b1;
        for (int i = 0; i < 2048; i++) begin
            @(posedge clk);
            if (valid) begin
                timed_out = 1'b0;
                break;
            end
        end
    endtask

    task automatic report(input string kind, input real volts);
        $display("result %s %.6f %0d %0d %0d %0d %0d", kind, volts, code, baseline, range_o, ovr, udr);
    endtask

    // Run the lines of the sequence file:
    //   track V        reset, search at V, and one zero-change fine conversion
    //   convert V R    one conversion at V in range R (0 fine, 1 wide)
    initial begin
        string path, line, command;
        int fd, count, range_wanted;
        real volts;
        logic timed_out;

        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "armox_sweep_tb: no +sequence=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "armox_sweep_tb: cannot open %s", path);

        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f %d", command, volts, range_wanted);

            if (command == "track" && count == 2) begin
                // reset, so the next cycle searches
                @(negedge clk);
                rst_n = 1'b0;
                range_i = 1'b0;
                vsens = volts;
                repeat (4) @(negedge clk);
                rst_n = 1'b1;
                next_result(timed_out);
                if (timed_out)
                    $fatal(1, "armox_sweep_tb: no result after tracking %.6f V", volts);
                report("track", volts);
            end else if (command == "convert" && count == 3) begin
                // take the range at a cycle's start; run a cycle more if it was missed
                vsens = volts;
                range_i = range_wanted[0];
                do begin
                    next_result(timed_out);
                    if (timed_out)
                        $fatal(1, "armox_sweep_tb: no result converting %.6f V", volts);
                end while (range_o != range_wanted[0]);
                report("convert", volts);
            end else begin
                $fatal(1, "armox_sweep_tb: cannot read '%s' in %s", line, path);
            end
        end
        $fclose(fd);
        $display("done");
        $finish;
    end

endmodule
