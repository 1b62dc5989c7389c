// Calibration and restore controller for limpet-ram.
// After reset it trims the four sense amplifiers in parallel with dummy reads: one warm-up cycle, one decision at
// code zero that sets each sign bit, then a successive-approximation pass over the four magnitude bits, MSB first,
// where a bit stays set while the amplifier still leans the same way. Each new code is held for two dummy reads and
// only the second is judged, from the output latches (q) at the edge after it. Afterwards it refreshes one row per
// slot of RESTORE_CYCLES / 16, in the cycle after an edge with CS low, or in a forced cycle announced by READY low
// one edge ahead.
`timescale 1ns / 1ps

module sa_cal #(
    // 25.6 us at 40 MHz. With its slot and a forced restore a row waits at most 27.25 us, under a tenth of the
    // 312 us for which Q1 outlasts a strike on its secondary 0 at fs, 85 C and 1.95 V (extracted cell).
    parameter int RESTORE_CYCLES = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic [3:0]  q,
    output logic        cal,
    output logic [19:0] trim,
    output logic        restore,
    output logic [3:0]  row,
    output logic        ready
);

    localparam int SLOT_CYCLES = RESTORE_CYCLES / 16;
    localparam int SLOT_BITS = $clog2(SLOT_CYCLES);

    initial begin
        assert (SLOT_CYCLES >= 3) else $fatal(1, "RESTORE_CYCLES must give at least 3 cycles a slot");
    end

    typedef enum logic [1:0] {RESET, TRIM, RUN} phase_t;

    phase_t               phase;
    logic [2:0]           step;
    logic                 settling;
    logic [3:0]           sign;
    logic [3:0]           magnitude [4];
    logic [1:0]           trial_bit;
    logic [SLOT_BITS-1:0] slot_cycle;
    logic                 slot_done;
    logic                 forced;
    logic [3:0]           next_row;

    // trim code per amplifier: {sign, magnitude}
    always_comb begin
        for (int amp = 0; amp < 4; amp++) begin
            trim[5 * amp +: 5] = {sign[amp], magnitude[amp]};
        end
    end

    // magnitude bit under trial: step 2 judges bit 3, step 5 judges bit 0
    assign trial_bit = 2'(3'd5 - step);

    // calibration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= RESET;
            cal <= 1'b0;
            step <= '0;
            settling <= 1'b0;
            sign <= '0;
            for (int amp = 0; amp < 4; amp++) magnitude[amp] <= '0;
        end else begin
            case (phase)
                // CAL comes from its own flop, as every other output does, so that they all reach the control
                // block at one clock-to-output time.
                RESET: begin
                    phase <= TRIM;
                    cal <= 1'b1;
                    step <= '0;
                end

                // The trim lines move at the edge that opens a dummy read, whose SAE can fire 1.16 ns later (ff_hot),
                // before the amplifier's drains have settled on the new code. So the read after a code change is
                // thrown away and the code is judged a whole cycle after it was set. That margin holds whatever the
                // routed block's clock-to-output time, at the cost of four more calibration cycles.
                TRIM: if (settling) begin
                    settling <= 1'b0;
                end else begin
                    step <= step + 1'b1;
                    settling <= (step >= 3'd1 && step <= 3'd4);
                    for (int amp = 0; amp < 4; amp++) begin
                        case (step)
                            // warm-up read done, now read at code zero
                            3'd0: ;
                            // sign from the decision at code zero, then try the MSB
                            3'd1: begin
                                sign[amp] <= q[amp];
                                magnitude[amp] <= 4'b1000;
                            end
                            // a bit that flipped the decision is dropped
                            3'd2, 3'd3, 3'd4, 3'd5: begin
                                if (q[amp] != sign[amp]) magnitude[amp][trial_bit] <= 1'b0;
                                if (trial_bit != 2'd0) magnitude[amp][trial_bit - 2'd1] <= 1'b1;
                            end
                            default: ;
                        endcase
                    end
                    if (step == 3'd5) begin
                        phase <= RUN;
                        cal <= 1'b0;
                    end
                end

                default: ;
            endcase
        end
    end

    // restore slots
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot_cycle <= '0;
            slot_done <= 1'b0;
            forced <= 1'b0;
            restore <= 1'b0;
            row <= '0;
            next_row <= '0;
            ready <= 1'b0;
        end else if (phase != RUN) begin
            ready <= (phase == TRIM && step == 3'd5 && !settling);
            restore <= 1'b0;
        end else begin
            restore <= 1'b0;
            ready <= 1'b1;
            forced <= 1'b0;

            // idle edge, or the edge that READY announced
            if (!slot_done && (forced || !cs)) begin
                restore <= 1'b1;
                row <= next_row;
                slot_done <= 1'b1;
            end else if (!slot_done && slot_cycle == SLOT_BITS'(SLOT_CYCLES - 2)) begin
                ready <= 1'b0;
                forced <= 1'b1;
            end

            if (slot_cycle == SLOT_BITS'(SLOT_CYCLES - 1)) begin
                slot_cycle <= '0;
                slot_done <= 1'b0;
                next_row <= next_row + 1'b1;
            end else begin
                slot_cycle <= slot_cycle + 1'b1;
            end
        end
    end

endmodule
