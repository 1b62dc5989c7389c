// Self-checking testbench of the controller: a behavioural macro with four offset amplifiers, the bench processor,
// and checks of trim codes at each model corner, READY, restore slots, acceptance and unknown outputs.
`timescale 1ns / 1ps

module sa_cal_tb;

    localparam int RESTORE_CYCLES = 256;
    localparam int SLOT_CYCLES = RESTORE_CYCLES / 16;
    localparam int MAX_CORNERS = 8;
    localparam int CAL_LIMIT = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pattern_on = 1'b0;
    logic        cpu_rst_n, cpu_cs, cpu_ready;
    logic        cs, we, mark, done;
    logic [5:0]  a;
    logic [3:0]  d, m, q;
    logic [7:0]  errors;
    logic        cal, restore, ready;
    logic [19:0] trim;
    logic [3:0]  row;

    // model figures, one entry per corner
    string       corner_name [MAX_CORNERS];
    real         corner_step [MAX_CORNERS];
    real         corner_offset [MAX_CORNERS][4];
    logic [4:0]  corner_code [MAX_CORNERS][4];
    int          corners = 0;

    real         step_mv = 1.0;
    real         offset_mv [4] = '{0.0, 0.0, 0.0, 0.0};
    logic [3:0]  memory [64];
    int          age [16];
    int          failures = 0;
    int          cycle = 0;
    int          restores = 0;
    int          forced = 0;
    int          held = 0;
    int          cal_cycles = 0;
    logic [19:0] settled_trim = '0;
    logic [4:0]  unknown_ports = '0;
    logic        reset_seen = 1'b0;

    // restore schedule as the plan gives it
    logic        running = 1'b0;
    int          position;
    int          slot;
    logic        slot_restored;
    logic        expect_restore;
    logic [3:0]  expected_row;

    always #12.5 clk = !clk;

    // The processor sees the macro only once its pattern starts, so the corners calibrate with CS low.
    assign cs = cpu_cs && pattern_on;
    assign cpu_ready = ready && pattern_on;

    sa_cal #(.RESTORE_CYCLES(RESTORE_CYCLES)) dut (
        .clk, .rst_n, .cs, .q, .cal, .trim, .restore, .row, .ready
    );

    macro_cpu #(.PATTERN(0), .RESET_CYCLES(3)) cpu (
        .clk, .ready(cpu_ready), .q, .rst_n(cpu_rst_n), .cs(cpu_cs), .we, .a, .d, .m, .mark, .done, .errors
    );

    function automatic real trim_mv(input logic [19:0] code, input int amp);
        return (code[5 * amp + 4] ? -1.0 : 1.0) * step_mv * code[5 * amp +: 4];
    endfunction

    function automatic real residual(input int amp, input logic [19:0] code = trim);
        return offset_mv[amp] + trim_mv(code, amp);
    endfunction

    // trim in steps, positive toward DL
    function automatic int signed_code(input logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    function automatic void fail(input string message);
        $display("FAIL: %s", message);
        failures++;
    endfunction

    // Reads the generator's file. Comment and blank lines are skipped, any other line must be a whole corner.
    task read_figures();
        string path, line, name;
        int    file, count;
        logic  garbled;
        real   step, offset [4];
        logic [4:0] code [4];

        if (!$value$plusargs("figures=%s", path)) begin
            fail("no +figures=PATH given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open figures file %s", path));
            return;
        end

        while ($fgets(line, file) != 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "corner %s step_mv %f offset_mv %f %f %f %f code %b %b %b %b", name, step,
                            offset[0], offset[1], offset[2], offset[3], code[0], code[1], code[2], code[3]);
            garbled = count != 10 || step <= 0.0;
            for (int amp = 0; amp < 4; amp++) if ($isunknown(code[amp])) garbled = 1'b1;
            if (garbled) begin
                fail($sformatf("garbled line in %s: %s", path, line));
                corners = 0;
                break;
            end
            if (corners == MAX_CORNERS) begin
                fail($sformatf("more than %0d corners in %s", MAX_CORNERS, path));
                break;
            end
            corner_name[corners] = name;
            corner_step[corners] = step;
            for (int amp = 0; amp < 4; amp++) begin
                corner_offset[corners][amp] = offset[amp];
                corner_code[corners][amp] = code[amp];
            end
            corners++;
        end
        $fclose(file);
        if (corners == 0 && failures == 0) fail($sformatf("no corner in %s", path));
    endtask

    // Resets the controller, lets it calibrate and counts the edges until READY.
    task automatic calibrate();
        @(negedge clk);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        running = 1'b0;
        @(negedge clk);
        @(negedge clk);
        if (ready !== 1'b0 || restore !== 1'b0) fail("READY or RESTORE high in reset");
        rst_n = 1'b1;

        cal_cycles = 0;
        do begin
            @(posedge clk);
            cal_cycles++;
            #1;
        end while (ready !== 1'b1 && cal_cycles <= 2 * CAL_LIMIT);
        if (ready !== 1'b1 || cal_cycles > CAL_LIMIT)
            fail($sformatf("calibration took %0d cycles, limit %0d", cal_cycles, CAL_LIMIT));
    endtask

    task automatic check_codes(input int corner);
        for (int amp = 0; amp < 4; amp++) begin
            logic [4:0] code = trim[5 * amp +: 5];
            int         distance = signed_code(code) - signed_code(corner_code[corner][amp]);

            $display("%s amplifier %0d: offset %7.2f mV, code %b, predicted %b, residual %5.2f mV",
                     corner_name[corner], amp, offset_mv[amp], code, corner_code[corner][amp], residual(amp));
            if (residual(amp) > step_mv || residual(amp) < -step_mv)
                fail($sformatf("%s amplifier %0d residual beyond one step", corner_name[corner], amp));
            if (distance > 1 || distance < -1)
                fail($sformatf("%s amplifier %0d code %0d steps from the model's", corner_name[corner], amp, distance));
        end
    endtask

    // A dummy read decides on the code held before its opening edge, because in silicon its SAE can fire before
    // a code set at that edge has reached the amplifier. A controller that sets a code at the rising edge and
    // judges the read of that cycle gets stale answers.
    always @(posedge clk) settled_trim = trim;

    // behavioural macro: accesses and dummy reads resolve within the cycle
    always @(posedge clk) begin
        logic       accepted, write;
        logic [5:0] address;
        logic [3:0] data, mask;

        accepted = cs === 1'b1 && ready === 1'b1;
        {write, address, data, mask} = {we, a, d, m};

        #1;
        if (accepted && restore) fail($sformatf("access accepted in a restore cycle at cycle %0d", cycle));

        #2;
        if (cal) begin
            for (int amp = 0; amp < 4; amp++) q[amp] = residual(amp, settled_trim) > 0.0;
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

    // restore ages
    always @(posedge clk) begin
        cycle <= cycle + 1;
        for (int index = 0; index < 16; index++) begin
            age[index] = age[index] + 1;
            if (dut.phase == dut.RUN && age[index] > RESTORE_CYCLES + SLOT_CYCLES + 2) begin
                fail($sformatf("row %0d not restored for %0d cycles", index, age[index]));
                age[index] = 0;
            end
        end
    end

    // READY and restore slots, from the pins alone
    always @(posedge clk) begin
        if (cal === 1'b1 && ready !== 1'b0) fail($sformatf("READY high during calibration at cycle %0d", cycle));

        if (!running && rst_n === 1'b1 && ready === 1'b1 && cal === 1'b0) begin
            running = 1'b1;
            position = 0;
            slot = 0;
            slot_restored = 1'b0;
            expect_restore = 1'b0;
        end else if (running) begin
            position++;
            if (position == SLOT_CYCLES) begin
                if (!slot_restored) fail($sformatf("slot %0d ended without a restore", slot));
                position = 0;
                slot++;
                slot_restored = 1'b0;
            end
        end

        if (running) begin
            // the cycle that this edge ends
            if (restore !== expect_restore)
                fail($sformatf("RESTORE %b where %b was due at cycle %0d", restore, expect_restore, cycle));
            else if (expect_restore && row !== expected_row)
                fail($sformatf("restore of row %0d where row %0d was due", row, expected_row));
            expect_restore = 1'b0;

            // The first idle edge of a slot triggers its restore, and otherwise READY must be low at the last one.
            if (!slot_restored && position <= SLOT_CYCLES - 2 && cs === 1'b0) begin
                if (ready !== 1'b1) fail($sformatf("READY low at an idle restore, cycle %0d", cycle));
                expect_restore = 1'b1;
            end else if (!slot_restored && position == SLOT_CYCLES - 1) begin
                if (ready !== 1'b0) fail($sformatf("no READY notice before the forced restore, cycle %0d", cycle));
                forced++;
                if (cs === 1'b1) held++;
                expect_restore = 1'b1;
            end else if (ready !== 1'b1) begin
                fail($sformatf("READY low outside a forced restore, cycle %0d", cycle));
            end
            if (expect_restore) begin
                slot_restored = 1'b1;
                expected_row = 4'(slot);
            end
        end
    end

    // unknown outputs, 1 ns after every rising and falling edge once reset has been asserted (the trim lines move
    // at the falling edge, the other outputs at the rising edge)
    always @(clk) begin
        #1;
        if (reset_seen) unknown_ports |= {$isunknown(cal), $isunknown(trim), $isunknown(restore), $isunknown(row),
                                          $isunknown(ready)};
    end

    initial begin
        string vcd;
        int    worst_cal;

        for (int word = 0; word < 64; word++) memory[word] = 4'b0000;
        for (int index = 0; index < 16; index++) age[index] = 0;
        q = 4'b0000;
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(1, clk, rst_n, cs, we, a, d, m, q, ready, restore, row, cal);
        end

        read_figures();
        worst_cal = 0;

        // Without usable figures the controller still calibrates once, so that the reset and restore checks run.
        for (int corner = 0; corner < (corners > 0 ? corners : 1); corner++) begin
            if (corners > 0) begin
                step_mv = corner_step[corner];
                for (int amp = 0; amp < 4; amp++) offset_mv[amp] = corner_offset[corner][amp];
            end
            calibrate();
            if (cal_cycles > worst_cal) worst_cal = cal_cycles;
            if (corners > 0) check_codes(corner);
        end
        $display("cal_cycles = %0d", worst_cal);

        // two idle slots, the access pattern, then 20 restore intervals with CS held high
        for (int index = 0; index < 16; index++) age[index] = 0;
        repeat (2 * SLOT_CYCLES) @(posedge clk);
        pattern_on <= #2 1'b1;
        wait (done === 1'b1);
        force cpu_cs = 1'b1;
        force we = 1'b0;
        repeat (20 * RESTORE_CYCLES) @(posedge clk);
        if (errors != 0) begin
            $display("FAIL: %0d read errors", errors);
            failures += errors;
        end
        if (restores < 20 * 16) fail($sformatf("only %0d restores", restores));
        if (held == 0) fail("no access was held over a forced restore");

        $display("restores = %0d", restores);
        $display("forced_cycles = %0d", forced);
        $display("held_accesses = %0d", held);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", $countones(unknown_ports));
        $finish;
    end

endmodule
