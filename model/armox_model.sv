// armox analog channel, real-number model

`timescale 1ns / 1ps

module armox_model (
    input  logic       clk,
    input  logic       az1,
    input  logic       az2,
    input  logic       ph_sens,
    input  logic       ph_gnd,
    input  logic [7:0] dac,
    input  logic       ramp_rst,
    input  logic       wide,
    input  logic       latch_en,
    input  real        vsens,
    output logic       cmp
);

    localparam real DT = 2.5;          // ns, time step of the continuous parts
    localparam int  START = 4;         // clocks of the ramp's start held as a table
    localparam int  RATES = 256;       // most points of a ramp rate table
    localparam int  HISTORY = 256;     // steps of preamp1's output kept for the delay

    // Parameters, from the block runs of one corner
    real k_s;                          // VX per volt on C_S's plate
    real k_r;                          // VX per volt on the ramp node, VX floating
    real dac_weight [8];               // settled VX step of each DAC bit
    real v_inj;                        // VX step when AZ opens
    real v_trip;                       // VX above its AZ level where the comparator trips, latch firing
    real v_trip_idle;                  // the same with the latch idle
    real tau_trip;                     // ns, vcm's time constant, taken for the settling between the two
    real rho;                          // extra VX, as a share of a settled step, while the ramp node settles
    real tau_rn;                       // ns, ramp node's settling in reset
    real gain;                         // preamp1's gain
    real tau_pre;                      // ns, preamp1's pole
    real v_clip;                       // preamp1's output limit about its AZ level
    real t_latch;                      // ns, preamp2 and the latch after preamp1
    real fine_start [START + 1];       // ramp node above its held level, one value a clock
    real wide_start [START + 1];
    real fine_vx [RATES];              // ramp's rate against VX, which sets the ramp node's load
    real fine_rate [RATES];
    real wide_vx [RATES];
    real wide_rate [RATES];
    int  fine_starts, wide_starts, fine_rates, wide_rates;

    // State
    real plate;                        // C_S's bottom plate
    real charge, charge_prev;          // sensor and DAC share of VX, settled
    real charge_az, ramp_az;           // both at the opening of AZ
    real ramp_rel;                     // ramp node above its held level
    real ramp_start;                   // ramp_rel at release
    real vx;                           // VX above its AZ level
    real trip;                         // comparator's trip level above VX's AZ level
    real out1;                         // preamp1's output about its AZ level
    real out1_ref;                     // preamp1's output as preamp2's AZ stored it
    real out1_history [HISTORY];
    int  head;
    real t_release;
    real clocks;
    logic ramp_wide;
    logic running;

    // Read the parameter file
    function automatic void read_params();
        string path, line, name;
        int fd, count, index;
        real value, second;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "armox_model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "armox_model: cannot open %s", path);
        fine_starts = 0;
        wide_starts = 0;
        fine_rates = 0;
        wide_rates = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f %f", name, value, second);
            if (count < 2)
                $fatal(1, "armox_model: cannot read '%s' in %s", line, path);
            index = int'(value);
            if (name == "k_s")
                k_s = value;
            else if (name == "k_r")
                k_r = value;
            else if (name == "v_inj")
                v_inj = value;
            else if (name == "v_trip")
                v_trip = value;
            else if (name == "v_trip_idle")
                v_trip_idle = value;
            else if (name == "tau_trip_ns")
                tau_trip = value;
            else if (name == "rho")
                rho = value;
            else if (name == "tau_rn_ns")
                tau_rn = value;
            else if (name == "gain")
                gain = value;
            else if (name == "tau_pre_ns")
                tau_pre = value;
            else if (name == "v_clip")
                v_clip = value;
            else if (name == "t_latch_ns")
                t_latch = value;
            else if (name == "dac_weight" && count == 3 && index >= 0 && index < 8)
                dac_weight[index] = second;
            else if (name == "fine_start" && count == 3 && index == fine_starts && index <= START) begin
                fine_start[index] = second;
                fine_starts++;
            end else if (name == "wide_start" && count == 3 && index == wide_starts && index <= START) begin
                wide_start[index] = second;
                wide_starts++;
            end else if (name == "fine_rate" && count == 3 && fine_rates < RATES) begin
                fine_vx[fine_rates] = value;
                fine_rate[fine_rates] = second;
                fine_rates++;
            end else if (name == "wide_rate" && count == 3 && wide_rates < RATES) begin
                wide_vx[wide_rates] = value;
                wide_rate[wide_rates] = second;
                wide_rates++;
            end else
                $fatal(1, "armox_model: cannot read '%s' in %s", line, path);
        end
        $fclose(fd);
        if (fine_starts != START + 1 || wide_starts != START + 1 || fine_rates < 2 || wide_rates < 2 || gain <= 0.0 || tau_pre <= 0.0 || tau_rn <= 0.0
                || k_s <= 0.0 || k_r <= 0.0 || v_clip <= 0.0 || tau_trip <= 0.0)
            $fatal(1, "armox_model: %s misses parameters", path);
    endfunction

    // Ramp's start, one value a clock
    function automatic real start_shape(input logic in_wide, input real clocks);
        int n;
        real lo, hi;
        n = int'($floor(clocks));
        if (n >= START)
            return in_wide ? wide_start[START] : fine_start[START];
        lo = in_wide ? wide_start[n] : fine_start[n];
        hi = in_wide ? wide_start[n + 1] : fine_start[n + 1];
        return lo + (hi - lo) * (clocks - n);
    endfunction

    // Ramp's rate in volts a clock at a VX level, held at the table's ends
    function automatic real ramp_rate(input logic in_wide, input real level);
        int last;
        real x0, x1, y0, y1;
        last = in_wide ? wide_rates - 1 : fine_rates - 1;
        for (int i = 0; i <= last; i++) begin
            x1 = in_wide ? wide_vx[i] : fine_vx[i];
            y1 = in_wide ? wide_rate[i] : fine_rate[i];
            if (level <= x1) begin
                if (i == 0)
                    return y1;
                return y0 + (y1 - y0) * (level - x0) / (x1 - x0);
            end
            x0 = x1;
            y0 = y1;
        end
        return y0;
    endfunction

    function automatic real dac_level(input logic [7:0] code);
        real level = 0.0;
        for (int i = 0; i < 8; i++)
            if (code[i])
                level += dac_weight[i];
        return level;
    endfunction

    function automatic real clip(input real value);
        if (value > v_clip)
            return v_clip;
        if (value < -v_clip)
            return -v_clip;
        return value;
    endfunction

    initial begin
        read_params();
        plate = 0.0;
        charge = 0.0;
        charge_prev = 0.0;
        charge_az = 0.0;
        ramp_az = 0.0;
        ramp_rel = 0.0;
        ramp_start = 0.0;
        vx = 0.0;
        out1 = 0.0;
        out1_ref = 0.0;
        trip = v_trip_idle;
        head = 0;
        for (int i = 0; i < HISTORY; i++)
            out1_history[i] = 0.0;
        running = 1'b0;
        ramp_wide = 1'b0;
        t_release = 0.0;
        cmp = 1'b0;
    end

    // Advance the charge equation and the preamplifiers every step
    always begin
        #(DT);

        // C_S's plate follows the sensor, or sits on ground
        if (ph_sens)
            plate = vsens;
        else if (ph_gnd)
            plate = 0.0;
        charge = k_s * plate + dac_level(dac);

        // Ramp node: settle in reset; once released, follow the ramp's start, then its
        // rate, which follows VX because preamp1's input loads the ramp node through C_R
        if (ramp_rst) begin
            running = 1'b0;
            ramp_rel = ramp_rel * $exp(-DT / tau_rn);
        end else begin
            if (!running) begin
                running = 1'b1;
                ramp_wide = wide;
                ramp_start = ramp_rel;
                t_release = $realtime;
            end
            clocks = ($realtime - t_release) / 50.0;
            if (clocks <= START)
                ramp_rel = ramp_start + start_shape(ramp_wide, clocks);
            else
                ramp_rel += ramp_rate(ramp_wide, vx) * DT / 50.0;
        end

        // The fixture's crossings put the trip level lower on a long ramp than on one
        // that starts near it, so the level settles from its idle value to its firing
        // value while the latch fires every clock, with vcm's time constant
        trip += ((latch_en ? v_trip : v_trip_idle) - trip) * (1.0 - $exp(-DT / tau_trip));

        // VX: held at the trip point in AZ, floating after it
        if (az1) begin
            charge_az = charge;
            ramp_az = ramp_rel;
            vx = 0.0;
            out1 = 0.0;
        end else begin
            // A charge step kicks the ramp node through C_R, which the reset pulls back
            if (ramp_rst)
                ramp_rel += rho * (charge - charge_prev) / k_r;
            vx = v_inj + (charge - charge_az) + k_r * (ramp_rel - ramp_az);
            out1 += (clip(gain * (vx - trip)) - out1) * (1.0 - $exp(-DT / tau_pre));
        end
        charge_prev = charge;

        // preamp2 stores preamp1's output at its own AZ
        if (az2)
            out1_ref = out1;
        head = (head + 1) % HISTORY;
        out1_history[head] = out1;
    end

    // Latch: fire on the falling edge, from preamp1's output t_latch earlier
    always @(negedge clk) begin
        if (latch_en) begin
            int back;
            back = int'(t_latch / DT);
            if (back >= HISTORY)
                back = HISTORY - 1;
            cmp <= out1_history[(head - back + HISTORY) % HISTORY] > out1_ref;
        end
    end

endmodule
