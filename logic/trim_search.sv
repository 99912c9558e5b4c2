// ============================================================================
//  trim_search.sv   binary search of the threshold trim code
// ============================================================================

`timescale 1ns / 1ps

// The reset is asynchronous and active low. HIT is the discriminator output,
// asynchronous to CLK, and is synchronised here.
//
// One code moves the threshold by only 0.3 of the 115 e rms noise, so a
// decision one code from the 50 % point needs many pulses. With 256 a
// decision, such a decision is wrong about once in 10^4.
//
// The channel's baseline servo averages the unipolar calibration pulses, so
// their rate pulls the baseline down by an amount inversely proportional to
// the spacing. At 20 MHz the default of 10000 clocks is a pulse every 500 us,
// where the pull is 3.5 to 4.4 e on the channel's model (calsearch bench),
// below a fifth of the smallest DAC step, and the search takes 0.64 s.

module trim_search #(
    parameter int PULSES  = 256,    // calibration pulses a decision
    parameter int SPACING = 10000   // clocks from one calibration pulse to the next
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done
);

    // ------------------------------------------------------------------------
    //  Widths and states
    // ------------------------------------------------------------------------

    localparam int COUNT_BITS = $clog2(PULSES + 1);
    localparam int TIMER_BITS = $clog2(SPACING);
    localparam int HALF       = PULSES / 2;

    typedef enum logic [1:0] {IDLE, SETTLE, FIRE, DECIDE} state_t;

    state_t                  state;
    logic [4:0]              bit_mask;
    logic [TIMER_BITS-1:0]   timer;
    logic [COUNT_BITS-1:0]   pulses;
    logic [COUNT_BITS-1:0]   hits;
    logic                    fired;
    logic [2:0]              hit_sync;
    logic                    hit_rise;
    logic                    slot_end;
    logic [4:0]              kept;

    // ------------------------------------------------------------------------
    //  Hit synchroniser and edge
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hit_sync <= '0;
        else
            hit_sync <= {hit_sync[1:0], hit};
    end

    assign hit_rise = hit_sync[1] & ~hit_sync[2];
    assign slot_end = (timer == TIMER_BITS'(SPACING - 1));

    // A count above half the pulses means the threshold sits below the
    // calibration charge, so the trial bit stays set.
    assign kept = (hits > COUNT_BITS'(HALF)) ? trim : (trim & ~bit_mask);

    // ------------------------------------------------------------------------
    //  Search sequence
    // ------------------------------------------------------------------------

    // Each slot of SPACING clocks starts with one CAL strobe. A slot counts
    // once however often HIT rises in it, so a discriminator that chatters
    // near its threshold cannot add counts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            bit_mask <= 5'b10000;
            trim     <= 5'b10000;
            timer    <= '0;
            pulses   <= '0;
            hits     <= '0;
            fired    <= 1'b0;
            cal      <= 1'b0;
            done     <= 1'b0;
        end else begin
            cal <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state    <= SETTLE;
                        bit_mask <= 5'b10000;
                        trim     <= 5'b10000;
                        timer    <= '0;
                        done     <= 1'b0;
                    end
                end

                // one empty slot lets the threshold settle on the new code
                SETTLE: begin
                    if (slot_end) begin
                        state  <= FIRE;
                        timer  <= '0;
                        pulses <= '0;
                        hits   <= '0;
                        fired  <= 1'b0;
                        cal    <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                FIRE: begin
                    if (slot_end) begin
                        hits   <= hits + COUNT_BITS'(fired | hit_rise);
                        pulses <= pulses + 1'b1;
                        fired  <= 1'b0;
                        timer  <= '0;
                        if (pulses == COUNT_BITS'(PULSES - 1))
                            state <= DECIDE;
                        else
                            cal <= 1'b1;
                    end else begin
                        fired <= fired | hit_rise;
                        timer <= timer + 1'b1;
                    end
                end

                DECIDE: begin
                    if (bit_mask[0]) begin
                        trim  <= kept;
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        trim     <= kept | (bit_mask >> 1);
                        bit_mask <= bit_mask >> 1;
                        state    <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
