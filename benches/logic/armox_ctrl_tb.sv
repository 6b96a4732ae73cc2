// armox control around the channel model

`timescale 1ns / 1ps

module armox_ctrl_tb;

    // The model has no start-up, so a short wait keeps the run short.
    localparam int WAIT_CLOCKS = 16;
    // An input change first sampled this many clocks before a cycle starts must
    // be taken by that cycle, after two synchroniser flops and an edge detector.
    localparam int SYNC_CLOCKS = 3;
    localparam int EVENT_TIMEOUT = 2000;
    localparam real DAC_STEP = 3.84e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_i = 1'b0;
    logic       track_i = 1'b0;
    real        vsens = 0.35;
    logic       cmp;
    logic       az1, az2, ph_sens, ph_gnd;
    logic [7:0] dac;
    logic       ramp_rst, wide, latch_en;
    logic [9:0] code;
    logic [7:0] baseline;
    logic       range_o, valid, ovr, udr;

    armox_ctrl #(.WAIT_CLOCKS(WAIT_CLOCKS)) dut (
        .clk, .rst_n, .range_i, .track_i, .cmp_i(cmp),
        .az1, .az2, .ph_sens, .ph_gnd, .dac, .ramp_rst, .wide, .latch_en,
        .code, .baseline, .range_o, .valid, .ovr, .udr
    );

    armox_model channel (
        .clk, .az1, .az2, .ph_sens, .ph_gnd, .dac, .ramp_rst, .wide, .latch_en,
        .vsens, .cmp
    );

    always #25 clk = ~clk;

    int failures = 0;
    int clocks = 0;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s: clock %0d: %s", check, clocks, detail);
    endtask

    // Monitor
    // Every sample is taken on a rising edge before the edge's own updates,
    // so it holds what the logic saw there. A change seen at sample n was made
    // by the edge before it, which shifts every event alike.

    logic       last_az1 = 1'b1, last_az2 = 1'b1, last_ph_sens = 1'b1, last_ph_gnd = 1'b0;
    logic       last_ramp_rst = 1'b1, last_wide = 1'b0, last_valid = 1'b0;
    logic       last_track = 1'b0;
    logic [7:0] last_dac = '0;
    logic [9:0] last_code = '0;
    logic [7:0] last_baseline = '0;
    logic       last_range_o = 1'b0, last_ovr = 1'b0, last_udr = 1'b0;
    logic       in_reset = 1'b1;

    // cycle record
    int         cycle = 0;
    int         cycle_start = 0;
    int         az1_fall = -1, az2_fall = -1, ph_sens_fall = -1;
    int         wide_change = -1000000;
    int         decisions = 0;
    logic [7:0] kept = '0;
    int         ramp_clocks = 0;
    logic       ramped = 1'b0;
    logic       decided = 1'b0;
    logic       dac_bad = 1'b0;
    logic       latch_bad = 1'b0;

    // expected result
    logic       crossed = 1'b0;
    int         crossing = -1;
    logic [9:0] expect_code;
    logic       expect_ovr, expect_udr;
    logic       ramp_wide;
    logic [7:0] search_result;
    logic       have_search = 1'b0;
    int         searches = 0;
    int         results = 0;
    real        cycle_vsens;

    // requests and range changes, by the sample that first saw them
    int         requests [$];
    logic       eligible, must_search;
    logic       range_now = 1'b0, range_before = 1'b0;
    int         range_change = -1000000;

    // Judge a cycle once it has ended
    task automatic close_cycle();
        real miss;
        if (decisions > 0 && ramped)
            fail("cycle_kind", $sformatf("cycle %0d both searched and converted", cycle));
        else if (decisions == 0 && !ramped)
            fail("cycle_kind", $sformatf("cycle %0d neither searched nor converted", cycle));

        if (decisions > 0) begin
            searches++;
            if (decisions != 8)
                fail("search_steps", $sformatf("cycle %0d took %0d decisions, not 8", cycle, decisions));
            search_result = kept;
            have_search = 1'b1;
            $display("cycle %0d: search at %.3f V, baseline %0d", cycle, cycle_vsens, kept);
            miss = kept - cycle_vsens / DAC_STEP;
            if (miss > 4.0 || miss < -4.0)
                fail("search_level", $sformatf("baseline %0d for %.3f V, expected near %.1f",
                                               kept, cycle_vsens, cycle_vsens / DAC_STEP));
            if (!eligible)
                fail("track_request", $sformatf("cycle %0d searched with no request pending", cycle));
            while (requests.size() > 0 && requests[0] < az1_fall)
                void'(requests.pop_front());
        end else if (must_search) begin
            fail("track_request", $sformatf("cycle %0d converted with a request taken %0d clocks before it began",
                                            cycle, cycle_start - requests[0]));
            while (requests.size() > 0 && requests[0] + SYNC_CLOCKS <= cycle_start)
                void'(requests.pop_front());
        end
    endtask

    // Begin a cycle's record
    task automatic open_cycle(input int start);
        cycle++;
        cycle_start = start;
        az1_fall = -1;
        az2_fall = -1;
        ph_sens_fall = -1;
        decisions = 0;
        kept = '0;
        ramped = 1'b0;
        ramp_clocks = 0;
        decided = 1'b0;
        cycle_vsens = vsens;
        eligible = 1'b0;
        must_search = requests.size() > 0 && start >= requests[0] + SYNC_CLOCKS;
    endtask

    always @(posedge clk) begin
        string flags;
        clocks++;

        if (!rst_n) begin
            in_reset = 1'b1;
        end else if (in_reset) begin
            // Check the reset state and open the first cycle
            in_reset = 1'b0;
            if (!(az1 && az2 && ph_sens && !ph_gnd && ramp_rst && dac == 8'd0 && !valid && !latch_en))
                fail("reset_state", $sformatf("az1 %b az2 %b ph_sens %b ph_gnd %b ramp_rst %b dac %0d valid %b latch_en %b",
                                              az1, az2, ph_sens, ph_gnd, ramp_rst, dac, valid, latch_en));

            // Reset asks for the first search
            requests.push_back(clocks - SYNC_CLOCKS);
            open_cycle(clocks + WAIT_CLOCKS);
        end else begin

            // Record the pins as the logic sampled them
            if (track_i && !last_track)
                requests.push_back(clocks);
            if (range_i != range_now) begin
                range_before = range_now;
                range_now = range_i;
                range_change = clocks;
            end

            // Result register: loads whole at the strobe, one clock after the crossing
            if ({code, baseline, range_o, ovr, udr} != {last_code, last_baseline, last_range_o, last_ovr, last_udr}
                    && !valid)
                fail("result_load", "result changed without valid");
            if (valid && last_valid)
                fail("valid_strobe", "valid held for more than one clock");
            if (crossed && clocks == crossing + 1 && !valid)
                fail("valid_timing", "no valid on the clock after the crossing");
            if (valid && !last_valid) begin
                results++;
                if (!(crossed && clocks == crossing + 1)) begin
                    fail("valid_timing", "valid with no crossing on the clock before");
                end else begin
                    if (code != expect_code)
                        fail("result_code", $sformatf("code %0d, the bench counted %0d", code, expect_code));
                    if (baseline != search_result)
                        fail("result_baseline", $sformatf("baseline %0d, the search found %0d", baseline, search_result));
                    if (range_o != ramp_wide)
                        fail("result_range", $sformatf("range_o %b, the ramp ran with wide %b", range_o, ramp_wide));
                    if (ovr != expect_ovr || udr != expect_udr)
                        fail("result_flags", $sformatf("ovr %b udr %b, expected %b %b", ovr, udr, expect_ovr, expect_udr));
                end
                crossed = 1'b0;
                flags = range_o ? "wide" : "fine";
                if (ovr)
                    flags = {flags, ", overrange"};
                if (udr)
                    flags = {flags, ", underrange"};
                $display("cycle %0d: conversion at %.3f V, code %0d, baseline %0d, %s",
                         cycle, cycle_vsens, code, baseline, flags);
            end

            // Close a cycle and open the next
            if (az1 && !last_az1) begin
                close_cycle();
                open_cycle(clocks);
                if (!(az2 && ph_sens && !ph_gnd && ramp_rst && dac == 8'd0))
                    fail("cycle_start", $sformatf("cycle %0d began with az2 %b ph_sens %b ph_gnd %b ramp_rst %b dac %0d",
                                                  cycle, az2, ph_sens, ph_gnd, ramp_rst, dac));
            end

            // Release order
            if (!az1 && last_az1) begin
                az1_fall = clocks;

                // A request seen before release may still be served by this cycle
                eligible = requests.size() > 0 && requests[0] < clocks;

                if (!(az2 && ph_sens && !ph_gnd))
                    fail("release_order", $sformatf("az1 opened with az2 %b ph_sens %b ph_gnd %b", az2, ph_sens, ph_gnd));
                if (clocks - wide_change < 10)
                    fail("wide_window", $sformatf("wide changed %0d clocks before az1 opened", clocks - wide_change));
                if (cycle_start >= range_change + SYNC_CLOCKS && wide != range_now)
                    fail("range_taken", $sformatf("cycle %0d runs with wide %b, range_i %b since clock %0d",
                                                  cycle, wide, range_now, range_change));
                if (cycle_start <= range_change && wide != range_before)
                    fail("range_taken", $sformatf("cycle %0d began before range_i changed, yet runs with wide %b",
                                                  cycle, wide));
            end
            if (!az2 && last_az2 && az1_fall >= 0 && clocks - az1_fall != 2)
                fail("release_order", $sformatf("az2 opened %0d clocks after az1, not 2", clocks - az1_fall));
            if (!az2 && last_az2 && az1_fall < 0)
                fail("release_order", "az2 opened before az1");
            if (!az2 && last_az2)
                az2_fall = clocks;
            if (!ph_sens && last_ph_sens) begin
                if (az2_fall < 0 || clocks - az2_fall != 1)
                    fail("release_order", $sformatf("ph_sens opened %0d clocks after az2, not 1", clocks - az2_fall));
                ph_sens_fall = clocks;
            end
            if (ph_gnd && !last_ph_gnd && (ph_sens_fall < 0 || clocks - ph_sens_fall != 1))
                fail("release_order", $sformatf("ph_gnd closed %0d clocks after ph_sens opened, not 1",
                                                clocks - ph_sens_fall));

            // Range changes only in AZ with the ramp held
            if (wide != last_wide) begin
                wide_change = clocks;
                if (!(az1 && ramp_rst))
                    fail("wide_window", $sformatf("wide changed with az1 %b ramp_rst %b", az1, ramp_rst));
            end

            // DAC at zero while C_S's plate is on the sensor
            if (!ph_gnd && dac != 8'd0 && !dac_bad)
                fail("dac_in_az", $sformatf("dac %0d with ph_gnd low", dac));
            dac_bad = !ph_gnd && dac != 8'd0;

            // DAC moves only at a phase change or after a decision
            if (dac != last_dac && !(ph_gnd && !last_ph_gnd) && !(az1 && !last_az1) && !decided)
                fail("dac_changes", $sformatf("dac moved from %0d to %0d between decisions", last_dac, dac));
            decided = 1'b0;

            // Latch only in a search or a ramp
            if (latch_en && !latch_bad && (az1 || !ph_gnd))
                fail("latch_timing", "latch fired in AZ or before the plate was grounded");
            latch_bad = latch_en && (az1 || !ph_gnd);

            // Search: keep each bit as the latch said
            if (latch_en && ramp_rst && ph_gnd && !az1) begin
                if (decisions >= 8) begin
                    fail("search_steps", $sformatf("a ninth decision in cycle %0d", cycle));
                end else begin
                    if (dac != (kept | (8'h80 >> decisions)))
                        fail("search_trial", $sformatf("trial %0d shows dac %0d, expected %0d from the latch's record",
                                                       decisions, dac, kept | (8'h80 >> decisions)));
                    if (!cmp)
                        kept = kept | (8'h80 >> decisions);
                end
                decisions++;
                decided = 1'b1;
            end

            // Ramp: count clocks until the latch trips
            if (!ramp_rst) begin
                if (last_ramp_rst) begin
                    ramped = 1'b1;
                    ramp_wide = wide;
                    if (!have_search)
                        fail("dac_held", "a conversion ran before any search");
                    else if (dac != search_result)
                        fail("dac_held", $sformatf("ramp started with dac %0d, baseline %0d", dac, search_result));
                end
                if (!latch_en)
                    fail("ramp_latch", $sformatf("latch idle in ramp clock %0d", ramp_clocks));
                if (crossed) begin
                    fail("ramp_stop", "ramp still running after the crossing");
                    crossed = 1'b0;
                end else if (cmp || ramp_clocks == 1023) begin
                    crossed = 1'b1;
                    crossing = clocks;
                    expect_code = 10'(ramp_clocks);
                    expect_ovr = !cmp;
                    expect_udr = cmp && ramp_clocks == 0;
                end else begin
                    ramp_clocks++;
                end
            end

        end

        last_az1 = az1;
        last_az2 = az2;
        last_ph_sens = ph_sens;
        last_ph_gnd = ph_gnd;
        last_ramp_rst = ramp_rst;
        last_wide = wide;
        last_valid = valid;
        last_track = track_i;
        last_dac = dac;
        last_code = code;
        last_baseline = baseline;
        last_range_o = range_o;
        last_ovr = ovr;
        last_udr = udr;
    end

    // Sensor switch and plate ground never on together
    logic overlap = 1'b0;
    always @(negedge clk) begin
        if (ph_sens && ph_gnd && !overlap)
            fail("switch_overlap", "ph_sens and ph_gnd both on");
        overlap = ph_sens && ph_gnd;
    end

    // Stimulus

    task automatic finish();
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic give_up(input string what);
        fail("timeout", $sformatf("no %s within %0d clocks", what, EVENT_TIMEOUT));
        finish();
    endtask

    // Return in the strobe's own time step, after the edge's updates
    task automatic await_result();
        int waited = 0;
        while (1) begin
            @(posedge valid or negedge clk);
            if (valid && clk)
                return;
            if (++waited > EVENT_TIMEOUT)
                give_up("result");
        end
    endtask

    task automatic await_cycle();
        int waited = 0;
        @(negedge clk);
        while (1) begin
            @(posedge az1 or negedge clk);
            if (az1 && clk)
                return;
            if (++waited > EVENT_TIMEOUT)
                give_up("cycle start");
        end
    endtask

    // Return at a falling edge some clocks into the next ramp
    task automatic await_ramp(input int into);
        int waited = 0;
        while (ramp_rst) begin
            @(negedge clk);
            if (++waited > EVENT_TIMEOUT)
                give_up("ramp");
        end
        repeat (into) @(negedge clk);
    endtask

    task automatic expect_result(input string what, input logic wide_range, input logic over, input logic under);
        await_result();
        if (range_o != wide_range || ovr != over || udr != under)
            fail("scenario", $sformatf("%s gave range_o %b ovr %b udr %b, code %0d", what, range_o, ovr, udr, code));
    endtask

    logic [9:0] fine_code;

    initial begin
        $display("armox_ctrl_tb: WAIT_CLOCKS %0d, sensor at 0.350 V, fine range", WAIT_CLOCKS);
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // Track 0.35 V after reset, then convert +50 mV
        await_cycle();
        vsens = 0.40;

        // Request a search in the middle of the conversion
        await_ramp(10);
        $display("track_i asserted in the ramp of cycle %0d", cycle);
        track_i = 1'b1;
        expect_result("+50 mV, fine", 1'b0, 1'b0, 1'b0);

        // Track 0.50 V, then convert +20 mV in fine
        vsens = 0.50;
        await_cycle();
        vsens = 0.52;

        // Change the range in the middle of the conversion
        await_ramp(10);
        $display("track_i released, range_i to wide in the ramp of cycle %0d", cycle);
        track_i = 1'b0;
        range_i = 1'b1;
        expect_result("+20 mV, fine, range_i changed in its ramp", 1'b0, 1'b0, 1'b0);
        fine_code = code;

        // Convert the same input in wide, back to fine on the clock of valid
        expect_result("+20 mV, wide", 1'b1, 1'b0, 1'b0);
        if (code >= fine_code)
            fail("scenario", $sformatf("wide code %0d is not below the fine code %0d", code, fine_code));
        $display("range_i to fine on the clock of valid, cycle %0d", cycle);
        range_i = 1'b0;
        vsens = 0.60;

        // Request a search on the clock of valid
        expect_result("+100 mV, wide, started as range_i changed", 1'b1, 1'b0, 1'b0);
        $display("track_i asserted on the clock of valid, cycle %0d", cycle);
        track_i = 1'b1;
        vsens = 0.55;
        expect_result("+50 mV, fine, started as track_i rose", 1'b0, 1'b0, 1'b0);

        // Track 0.35 V again, then overrange
        vsens = 0.35;
        await_cycle();
        track_i = 1'b0;
        vsens = 0.70;
        expect_result("+350 mV, fine", 1'b0, 1'b1, 1'b0);
        if (code != 10'd1023)
            fail("scenario", $sformatf("overrange gave code %0d", code));

        // Underrange, then back in range
        vsens = 0.30;
        expect_result("-50 mV, fine", 1'b0, 1'b0, 1'b1);
        if (code != 10'd0)
            fail("scenario", $sformatf("underrange gave code %0d", code));
        vsens = 0.36;
        expect_result("+10 mV, fine", 1'b0, 1'b0, 1'b0);

        // Check the counts once the monitor has taken the last result
        repeat (2) @(negedge clk);
        if (searches != 3 || results != 8)
            fail("scenario", $sformatf("%0d searches and %0d results, expected 3 and 8", searches, results));
        finish();
    end

endmodule
