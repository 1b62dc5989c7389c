// Self-checking testbench of the controller: a behavioural macro with four offset amplifiers, the bench processor,
// and checks of trim codes, acceptance, restore ages and unknown outputs after reset.
`timescale 1ns / 1ps

module sa_cal_tb;

    localparam int RESTORE_CYCLES = 256;
    localparam int SLOT_CYCLES = RESTORE_CYCLES / 16;
    localparam real LSB_MV = 2.5;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cs, we, mark, done;
    logic [5:0]  a;
    logic [3:0]  d, m, q;
    logic [7:0]  errors;
    logic        cal, restore, ready;
    logic [19:0] trim;
    logic [3:0]  row;

    real         offset_mv [4] = '{7.3, -12.9, 0.4, -28.0};
    logic [3:0]  memory [64];
    int          age [16];
    int          failures = 0;
    int          cycle = 0;
    int          restores = 0;
    int          forced = 0;
    int          unknown_after_reset = 0;
    int          released = 0;

    always #12.5 clk = !clk;

    sa_cal #(.RESTORE_CYCLES(RESTORE_CYCLES)) dut (
        .clk, .rst_n, .cs, .q, .cal, .trim, .restore, .row, .ready
    );

    macro_cpu #(.PATTERN(0), .RESET_CYCLES(3)) cpu (
        .clk, .ready, .q, .rst_n, .cs, .we, .a, .d, .m, .mark, .done, .errors
    );

    // residual offset of one amplifier under its code
    function automatic real residual(input int amp);
        real step = (trim[5 * amp + 4] ? -1.0 : 1.0) * LSB_MV * trim[5 * amp +: 4];
        return offset_mv[amp] + step;
    endfunction

    // behavioural macro: accesses and dummy reads resolve within the cycle
    always @(posedge clk) begin
        logic       accepted, write;
        logic [5:0] address;
        logic [3:0] data, mask;

        accepted = cs === 1'b1 && ready === 1'b1;
        {write, address, data, mask} = {we, a, d, m};

        #1;
        if (accepted && restore) begin
            $display("FAIL: access accepted in a restore cycle at cycle %0d", cycle);
            failures++;
        end

        #2;
        if (cal) begin
            for (int amp = 0; amp < 4; amp++) q[amp] = residual(amp) > 0.0;
        end else if (accepted && write) begin
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (mask[bit_index]) memory[address][bit_index] = data[bit_index];
        end else if (accepted) begin
            q = memory[address];
        end

        if (restore) begin
            age[row] = 0;
            restores++;
        end
    end

    // restore ages and READY notice
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (!cal && ready === 1'b0 && dut.phase == dut.RUN) forced++;
        for (int index = 0; index < 16; index++) begin
            age[index] = age[index] + 1;
            if (dut.phase == dut.RUN && age[index] > RESTORE_CYCLES + SLOT_CYCLES + 2) begin
                $display("FAIL: row %0d not restored for %0d cycles", index, age[index]);
                failures++;
                age[index] = 0;
            end
        end
    end

    initial begin
        for (int word = 0; word < 64; word++) memory[word] = 4'b0000;
        for (int index = 0; index < 16; index++) age[index] = 0;
        q = 4'b0000;

        // outputs defined while reset is held
        @(negedge clk);
        @(negedge clk);
        if ($isunknown({cal, trim, restore, row, ready})) unknown_after_reset++;

        wait (rst_n === 1'b1);
        released = cycle;
        wait (ready === 1'b1);
        for (int amp = 0; amp < 4; amp++) begin
            $display("amplifier %0d: offset %6.1f mV, code %b, residual %5.2f mV", amp, offset_mv[amp],
                     trim[5 * amp +: 5], residual(amp));
            if (residual(amp) > LSB_MV || residual(amp) < -LSB_MV) begin
                $display("FAIL: amplifier %0d residual beyond one LSB", amp);
                failures++;
            end
        end
        $display("cal_cycles = %0d", cycle - released);

        // the access pattern, then 20 restore intervals with CS held high
        wait (done === 1'b1);
        force cs = 1'b1;
        force we = 1'b0;
        repeat (20 * RESTORE_CYCLES) @(posedge clk);
        if (errors != 0) begin
            $display("FAIL: %0d read errors", errors);
            failures += errors;
        end
        if (restores < 20 * 16) begin
            $display("FAIL: only %0d restores", restores);
            failures++;
        end
        $display("restores = %0d", restores);
        $display("forced_cycles = %0d", forced);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknown_after_reset);
        $finish;
    end

endmodule
