// Calibration and restore controller for limpet-ram.
// After reset it trims the four sense amplifiers in parallel with dummy reads: one decision at code zero that sets
// each sign bit, then a successive-approximation pass over the four magnitude bits, MSB first, where a bit stays
// set while the amplifier still leans the same way. The trim state moves at the falling edge: by then the dummy
// read of the cycle has put its decision in the output latches (q), and a new code has half a cycle to reach the
// amplifiers before the next read's SAE, so every dummy read is judged. Afterwards it refreshes one row per slot of
// RESTORE_CYCLES / 16, in the cycle after an edge with CS low, or in a forced cycle announced by READY low one edge
// ahead.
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
    logic                 trimmed;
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

    // Phase and CAL move at the rising edge, as READY, RESTORE and ROW do, so that they all reach the control block
    // at one clock-to-output time. The first rising edge after reset starts the trim; the first one after the
    // last decision ends it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= RESET;
            cal <= 1'b0;
        end else begin
            case (phase)
                RESET: begin
                    phase <= TRIM;
                    cal <= 1'b1;
                end
                TRIM: if (trimmed) begin
                    phase <= RUN;
                    cal <= 1'b0;
                end
                default: ;
            endcase
        end
    end

    // Successive approximation at the falling edge. The control block takes CAL at the rising edge after it rises,
    // so the first dummy read opens one cycle after the trim starts and its decision is taken at the second falling
    // edge. A dummy read's SAE fires 1.16 ns after its rising edge at the earliest (ff_hot), and its decision sits in
    // the output latches within about 5 ns (ss_cold), so the falling edge sees it. The code set there moves the trim
    // lines half a cycle before the next read.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            trimmed <= 1'b0;
            sign <= '0;
            for (int amp = 0; amp < 4; amp++) magnitude[amp] <= '0;
        end else if (phase == TRIM && !trimmed) begin
            step <= step + 1'b1;
            for (int amp = 0; amp < 4; amp++) begin
                case (step)
                    // no dummy read yet in the cycle that started the trim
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
            if (step == 3'd5) trimmed <= 1'b1;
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
            ready <= (phase == TRIM && trimmed);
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
