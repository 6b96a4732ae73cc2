// armox conversion control

module armox_ctrl #(
    // Clocks from reset to the first search, longer than the bias's start-up
    parameter int WAIT_CLOCKS = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_i,
    input  logic       track_i,
    input  logic       cmp_i,
    output logic       az1,
    output logic       az2,
    output logic       ph_sens,
    output logic       ph_gnd,
    output logic [7:0] dac,
    output logic       ramp_rst,
    output logic       wide,
    output logic       latch_en,
    output logic [9:0] code,
    output logic [7:0] baseline,
    output logic       range_o,
    output logic       valid,
    output logic       ovr,
    output logic       udr
);

    // VX carries about 50 pF, so preamp1's AZ loop settles with a time constant
    // near 0.5 us at ss_hot, and a search trial saturates it for about 2 us.
    localparam int AZ_CLOCKS     = 100;
    localparam int STEP_CLOCKS   = 64;
    // The ramp node carries C_RAMP plus C_R in series with VX, so it needs
    // about 40 clocks after the last plate step to settle to a tenth of a code.
    localparam int SETTLE_CLOCKS = 40;

    typedef enum logic [2:0] {
        WAIT,
        AUTOZERO,
        RELEASE,
        SEARCH,
        SETTLE,
        RAMP
    } state_t;

    state_t     state;
    logic [9:0] timer;
    logic [2:0] bit_index;
    logic [7:0] held_baseline;
    logic       searching;
    logic       search_due;

    // Synchronise the asynchronous pins
    logic [1:0] range_sync;
    logic [2:0] track_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_sync <= '0;
            track_sync <= '0;
        end else begin
            range_sync <= {range_sync[0], range_i};
            track_sync <= {track_sync[1:0], track_i};
        end
    end

    wire track_request = track_sync[1] & ~track_sync[2];
    wire [7:0] kept = cmp_i ? dac & ~(8'd1 << bit_index) : dac;
    logic start_cycle;

    // Find the clock that ends a cycle or the start-up wait
    always_comb begin
        case (state)
            WAIT:    start_cycle = timer == 10'(WAIT_CLOCKS - 1);
            SEARCH:  start_cycle = timer == 10'(STEP_CLOCKS - 1) && bit_index == 3'd0;
            RAMP:    start_cycle = cmp_i || timer == 10'd1023;
            default: start_cycle = 1'b0;
        endcase
    end

    // Sequence the cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= WAIT;
            timer         <= '0;
            bit_index     <= 3'd7;
            held_baseline <= '0;
            searching     <= 1'b0;
            search_due    <= 1'b1;
            az1           <= 1'b1;
            az2           <= 1'b1;
            ph_sens       <= 1'b1;
            ph_gnd        <= 1'b0;
            dac           <= '0;
            ramp_rst      <= 1'b1;
            wide          <= 1'b0;
            latch_en      <= 1'b0;
            code          <= '0;
            baseline      <= '0;
            range_o       <= 1'b0;
            valid         <= 1'b0;
            ovr           <= 1'b0;
            udr           <= 1'b0;
        end else begin
            valid    <= 1'b0;
            latch_en <= 1'b0;
            timer    <= timer + 10'd1;
            if (track_request)
                search_due <= 1'b1;

            case (state)
                // Take the range while the ramp is held and AZ is on
                AUTOZERO: begin
                    if (timer == 10'd1)
                        wide <= range_sync[1];
                    if (timer == 10'(AZ_CLOCKS - 1)) begin
                        az1   <= 1'b0;
                        state <= RELEASE;
                        timer <= '0;
                    end
                end

                // Open az2 two clocks after az1, then the sensor switch,
                // then ground the plate and apply the DAC
                RELEASE: begin
                    case (timer[1:0])
                        2'd1: az2 <= 1'b0;
                        2'd2: ph_sens <= 1'b0;
                        2'd3: begin
                            ph_gnd <= 1'b1;
                            timer  <= '0;
                            if (searching) begin
                                state     <= SEARCH;
                                bit_index <= 3'd7;
                                dac       <= 8'h80;
                            end else begin
                                state <= SETTLE;
                                dac   <= held_baseline;
                            end
                        end
                        default: ;
                    endcase
                end

                // Fire the latch in a step's last clock, and keep a bit
                // while VX stays below the trip point
                SEARCH: begin
                    if (timer == 10'(STEP_CLOCKS - 2))
                        latch_en <= 1'b1;
                    if (timer == 10'(STEP_CLOCKS - 1)) begin
                        timer <= '0;
                        if (bit_index == 3'd0) begin
                            held_baseline <= kept;
                        end else begin
                            dac       <= kept | (8'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                SETTLE: begin
                    if (timer == 10'(SETTLE_CLOCKS - 1)) begin
                        ramp_rst <= 1'b0;
                        latch_en <= 1'b1;
                        state    <= RAMP;
                        timer    <= '0;
                    end
                end

                // Fire the latch every clock and count until the comparator
                // trips; load the result register whole
                RAMP: begin
                    latch_en <= ~start_cycle;
                    if (start_cycle) begin
                        code     <= timer;
                        baseline <= held_baseline;
                        range_o  <= wide;
                        ovr      <= ~cmp_i;
                        udr      <= cmp_i && timer == 10'd0;
                        valid    <= 1'b1;
                    end
                end

                default: ;
            endcase

            // Start a cycle with the ramp in reset and both preamplifiers in AZ
            if (start_cycle) begin
                state     <= AUTOZERO;
                timer     <= '0;
                az1       <= 1'b1;
                az2       <= 1'b1;
                ph_sens   <= 1'b1;
                ph_gnd    <= 1'b0;
                ramp_rst  <= 1'b1;
                dac       <= '0;
                searching <= search_due || track_request;
                if (search_due || track_request)
                    search_due <= 1'b0;
            end
        end
    end

endmodule
