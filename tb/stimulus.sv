// Writes the processor side of a transistor bench: PWL sources for RST_N, CS, WE, A, D and M, the tran line, and
// the measures that check Q after every read and the cell nodes after every marked write. The processor, the
// controller and a behavioural macro run here in Icarus. READY depends only on CS and the controller's own state,
// so the controller that runs in ngspice through d_cosim lowers READY at the same edges as it does here.
`timescale 1ns / 1ps

module stimulus #(
    parameter int PATTERN = 0,
    parameter int RESTORE_CYCLES = 4096,
    parameter int ALL_COLUMNS = 1    // 0: the column bench, where only column 1 of the array exists
);

    localparam real FIRST_EDGE = 5.0;
    localparam real PERIOD = 25.0;
    localparam real EDGE = 0.1;
    localparam int JUDGED = 1;       // the column bench's column
    localparam real STRIKE_DELAY = 5.0;

    logic        clk = 1'b0;
    logic        rst_n, cpu_rst_n, early_rst_n, cs, we, mark, metering, done;
    logic [5:0]  a;
    logic [3:0]  d, m, q;
    logic [3:0]  held_q = 4'bxxxx;
    logic [2:0]  strike;
    logic [7:0]  errors;
    logic        cal, restore, ready;
    logic [19:0] trim;
    logic [3:0]  row;
    logic [3:0]  memory [64];
    integer      deck;
    int          checks = 0;
    int          cell_checks = 0;
    int          controller_checks = 0;
    int          levels = 0;
    int          edges = 0;
    int          reads = 0;
    int          timed_reads = 0;
    int          timed_bits = 0;
    int          untimed_reads = 0;
    int          metered_cycles = 0;
    int          strikes = 0;
    int          struck_reads = 0;
    int          pending_strike [16];
    real         first_access = -1.0;
    real         last_access = 0.0;
    real         strike_times [$];
    string       changes [$];
    string       front [$];
    string       controller_levels [$];

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // The column bench pulses reset before the first edge, so calibration starts at that edge. The pulse falls
    // at 2 ns, so the controller's asynchronous reset has an edge to act on in Icarus and in d_cosim alike,
    // whatever either makes of its input at time 0.
    initial begin
        early_rst_n = 1'b0;
        #1.0 early_rst_n = 1'b1;
        #1.0 early_rst_n = 1'b0;
        #1.0 early_rst_n = 1'b1;
    end

    assign rst_n = ALL_COLUMNS ? cpu_rst_n : early_rst_n;

    sa_cal #(.RESTORE_CYCLES(RESTORE_CYCLES)) controller (
        .clk, .rst_n, .cs, .q, .cal, .trim, .restore, .row, .ready
    );

    macro_cpu #(.PATTERN(PATTERN), .RESET_CYCLES(ALL_COLUMNS ? 2 : 0)) cpu (
        .clk, .ready, .q, .rst_n(cpu_rst_n), .cs, .we, .a, .d, .m, .mark, .metering, .strike, .done,
        .errors
    );

    // behavioural macro, and the checks of each access
    always @(posedge clk) begin
        logic       accepted, write, marked, metered;
        logic [5:0] address;
        logic [3:0] data, mask;
        int         q_check;
        real        now;

        now = $realtime;
        edges++;
        accepted = cs === 1'b1 && ready === 1'b1;
        {write, address, data, mask} = {we, a, d, m};

        if (accepted) begin
            if (first_access < 0.0) first_access = now;
            last_access = now + PERIOD;
        end

        // the processor raises mark 2 ns after the edge that took a marked access
        #3;
        marked = mark;
        metered = metering;
        if (metered && ALL_COLUMNS) meter_cycle(now);
        if (strike != 3'd0 && !ALL_COLUMNS) begin
            strike_cell(4'd15, strike, now);
            strike_cell(4'd0, strike, now);
            strike_times.push_back(now + STRIKE_DELAY);
        end
        if (cal) begin
            q = 4'b0000;
            held_q = 4'bxxxx;
        end else if (accepted && write) begin
            if (marked) level_row(address[5:2], now);
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (mask[bit_index]) memory[address][bit_index] = data[bit_index];
            if (marked) check_row(address[5:2], now + PERIOD - 1.0);
        end else if (accepted) begin
            q = memory[address];
            q_check = checks;
            check_q(q, now + PERIOD - 1.0);
            if (!ALL_COLUMNS && pending_strike[address[5:2]] >= 0) judge_strike(address[5:2], q_check, now + PERIOD - 1.0);
            if (ALL_COLUMNS) time_read(held_q, q, now);
            held_q = q;
            if (!ALL_COLUMNS) measure_read(address[5:2], q[0], now);
        end
    end

    // Column bench: the control's front end as it stands after each edge, which the bench plays from ideal
    // sources, and a check that the controller in ngspice holds READY and CAL as it does here
    always @(posedge clk) begin
        logic       accepted, write, read_cycle, write_cycle, restore_cycle, cal_cycle;
        logic [3:0] row_address;
        logic [5:0] address;
        logic [3:0] data, mask;
        real        now;

        now = $realtime;
        accepted = cs === 1'b1 && ready === 1'b1;
        {write, address, data, mask} = {we === 1'b1, a, d, m};
        #3;
        if (!ALL_COLUMNS) begin
            read_cycle = accepted && !write;
            write_cycle = accepted && write;
            restore_cycle = !accepted && restore === 1'b1;
            cal_cycle = !accepted && cal === 1'b1;
            row_address = accepted ? address[5:2] : row;
            front.push_back($sformatf("%0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", now,
                                      read_cycle, write_cycle, accepted || restore_cycle,
                                      write_cycle || restore_cycle, read_cycle || cal_cycle, address[1], address[0],
                                      data[0], mask[0], row_address[3:2] == 2'd0, row_address[3:2] == 2'd3,
                                      row_address[1:0] == 2'd0, row_address[1:0] == 2'd3));
            controller_levels.push_back($sformatf("%0.3f %0d %0d", now + PERIOD / 2, ready === 1'b1, cal === 1'b1));
        end
    end

    // READY and CAL in the middle of every cycle up to the last check
    task automatic check_controller();
        real  at;
        int   levels_here [2];
        $fdisplay(deck, ".save v(READY) v(CAL)");
        foreach (controller_levels[index]) begin
            void'($sscanf(controller_levels[index], "%f %d %d", at, levels_here[0], levels_here[1]));
            if (at < last_access) begin
                foreach (levels_here[pin]) begin
                    string node;
                    node = pin ? "CAL" : "READY";
                    $fdisplay(deck, ".meas tran controller_check%0d find v(%s) at=%0.3fn", controller_checks,
                              node, at);
                    $fdisplay(deck, ".meas tran controller_error%0d param='controller_check%0d %s vdd/2'",
                              controller_checks, controller_checks, levels_here[pin] ? "<" : ">");
                    controller_checks++;
                end
            end
        end
    endtask

    // Q just before the edge after a read
    task automatic check_q(input logic [3:0] value, input real at);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (ALL_COLUMNS || bit_index == 0) begin
                $fdisplay(deck, ".meas tran q_check%0d find v(Q%0d) at=%0.3fn", checks, bit_index, at);
                $fdisplay(deck, ".meas tran q_error%0d param='q_check%0d %s vdd/2'", checks, checks, value[bit_index] ? "<" : ">");
                checks++;
            end
        end
    endtask

    // every cell of the row, written, masked or half-selected, just before the next edge
    task automatic check_row(input logic [3:0] row_index, input real at);
        for (int column = 0; column < 16; column++) begin
            logic expected;
            string node;
            expected = memory[{row_index, 2'(column % 4)}][column / 4];
            if (ALL_COLUMNS || column == JUDGED) begin
                node = ALL_COLUMNS ? $sformatf("xdut.xarray.xcolumn%0d_xcell%0d_q1", column, row_index)
                                   : $sformatf("xcolumn.xcell%0d_q1", row_index);
                $fdisplay(deck, ".save v(%s)", node);
                $fdisplay(deck, ".meas tran cell_check%0d find v(%s) at=%0.3fn", cell_checks, node, at);
                $fdisplay(deck, ".meas tran cell_error%0d param='cell_check%0d %s vdd/2'", cell_checks, cell_checks,
                          expected ? "<" : ">");
                cell_checks++;
            end
        end
    endtask

    // Column bench: bitline differential at SAE, WL to SAE, and the kickback on the high bitline up to the
    // decision, signed so that a differential the wrong way comes out negative. An SAE that fires outside
    // this read's high phase is caught by sae_late. The decision is the first amplifier output to fall (the
    // bench's DECISION probe), so a read that decides the wrong way still has its kickback measured and is
    // counted by the Q check. The neighbour lines beside BL and BLB are read at SAE, against the supply they
    // are precharged to. After SAE the amplifier drags the low line through the closing mux slice, and that
    // swing couples into its neighbour with no bearing on the decision, so the sag is not taken later.
    task automatic measure_read(input logic [3:0] row_index, input logic value, input real start);
        string high, low, after, beside_bl, beside_blb;
        if (value) begin
            high = $sformatf("BL%0d", JUDGED);
            low = $sformatf("BLB%0d", JUDGED);
        end else begin
            high = $sformatf("BLB%0d", JUDGED);
            low = $sformatf("BL%0d", JUDGED);
        end
        after = $sformatf("td=%0.3fn", start);
        $fdisplay(deck, ".meas tran sae_at%0d when v(SAE)='vdd/2' rise=1 %s", reads, after);
        $fdisplay(deck, ".meas tran wl_at%0d when v(WL%0d)='vdd/2' rise=1 %s", reads, row_index, after);
        $fdisplay(deck, ".meas tran sae_late%0d param='sae_at%0d > %0.3fn'", reads, reads, start + PERIOD / 2);
        $fdisplay(deck, ".meas tran high_sae%0d find v(%s) when v(SAE)='vdd/2' rise=1 %s", reads, high, after);
        $fdisplay(deck, ".meas tran low_sae%0d find v(%s) when v(SAE)='vdd/2' rise=1 %s", reads, low, after);
        $fdisplay(deck, ".meas tran bl_diff%0d param='high_sae%0d - low_sae%0d'", reads, reads, reads);
        $fdisplay(deck, ".meas tran high_decision%0d find v(%s) when v(DECISION)='vdd/2' fall=1 %s", reads, high,
                  after);
        $fdisplay(deck, ".meas tran kick%0d param='abs(high_sae%0d - high_decision%0d)'", reads, reads, reads);
        $fdisplay(deck, ".meas tran kick_share%0d param='kick%0d / bl_diff%0d'", reads, reads, reads);
        $fdisplay(deck, ".meas tran wl_to_sae%0d param='sae_at%0d - wl_at%0d'", reads, reads, reads);
        $fdisplay(deck, ".save v(WL%0d)", row_index);

        // neighbour lines beside the read pair
        beside_bl = $sformatf("BLB%0d", JUDGED - 1);
        beside_blb = $sformatf("BL%0d", JUDGED + 1);
        $fdisplay(deck, ".meas tran beside_bl_sae%0d find v(%s) when v(SAE)='vdd/2' rise=1 %s", reads, beside_bl,
                  after);
        $fdisplay(deck, ".meas tran beside_blb_sae%0d find v(%s) when v(SAE)='vdd/2' rise=1 %s", reads, beside_blb,
                  after);
        $fdisplay(deck, ".meas tran sag%0d param='vdd - min(beside_bl_sae%0d, beside_blb_sae%0d)'", reads, reads, reads);
        $fdisplay(deck, ".save v(%s) v(%s)", beside_bl, beside_blb);
        reads++;
    endtask

    // Clock to Q of a read, for every bit that changes. A bit that keeps its value has no edge to time, and after
    // calibration the latch holds decisions nobody knows in advance, so those bits are left out and a read with
    // none left is listed as untimed.
    task automatic time_read(input logic [3:0] previous, input logic [3:0] value, input real edge_at);
        int changed;
        changed = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (previous[bit_index] !== 1'bx && previous[bit_index] !== value[bit_index]) begin
                if (changed == 0)
                    $fdisplay(deck, ".meas tran clock_at%0d when v(CLK)='vdd/2' rise=1 td=%0.3fn", timed_reads,
                              edge_at - 2.0);
                $fdisplay(deck, ".meas tran q_at%0d when v(Q%0d)='vdd/2' %s=1 td=%0.3fn", timed_bits, bit_index,
                          value[bit_index] ? "rise" : "fall", edge_at - 2.0);
                $fdisplay(deck, ".meas tran clock_to_q%0d param='q_at%0d - clock_at%0d'", timed_bits, timed_bits,
                          timed_reads);
                timed_bits++;
                changed++;
            end
        end
        if (changed > 0) timed_reads++;
        else begin
            $fdisplay(deck, "* read at %0.3f ns untimed, Q before it unknown or the same", edge_at);
            untimed_reads++;
        end
    endtask

    // supply charge of one metered cycle, edge to edge
    task automatic meter_cycle(input real edge_at);
        $fdisplay(deck, ".meas tran charge%0d integ i(vmeter) from=%0.3fn to=%0.3fn", metered_cycles, edge_at,
                  edge_at + PERIOD);
        metered_cycles++;
    endtask

    // secondary levels of every cell of the row as the marked write starts: the low one and the high one
    task automatic level_row(input logic [3:0] row_index, input real at);
        for (int column = 0; column < 16; column++) begin
            logic  value;
            string cell_path, low, high;
            value = memory[{row_index, 2'(column % 4)}][column / 4];
            if (ALL_COLUMNS || column == JUDGED) begin
                cell_path = ALL_COLUMNS ? $sformatf("xdut.xarray.xcolumn%0d_xcell%0d", column, row_index)
                                   : $sformatf("xcolumn.xcell%0d", row_index);
                $fdisplay(deck, ".save v(%s_q2) v(%s_qb2)", cell_path, cell_path);
                if (value) begin
                    low = "qb2";
                    high = "q2";
                end else begin
                    low = "q2";
                    high = "qb2";
                end
                $fdisplay(deck, ".meas tran secondary_low%0d find v(%s_%s) at=%0.3fn", levels, cell_path, low, at);
                $fdisplay(deck, ".meas tran secondary_high%0d find v(%s_%s) at=%0.3fn", levels, cell_path, high,
                          at);
                levels++;
            end
        end
    endtask

    // Column bench: a strike on one node of a cell in the idle cycle that starts at edge_at. The secondaries
    // are read just before it and the row lines at it, the struck node's swing is measured over the next
    // nanosecond, and Q1 is checked at the end of the idle cycle.
    task automatic strike_cell(input logic [3:0] row_index, input logic [2:0] target, input real edge_at);
        logic  value, level;
        string cell_path, node, high, low, source;
        real   at;
        value = memory[{row_index, 2'(JUDGED)}][0];
        cell_path = $sformatf("xcolumn.xcell%0d", row_index);
        at = edge_at + STRIKE_DELAY;
        case (target)
            3'd1: begin node = "q1"; level = value; end
            3'd2: begin node = "qb1"; level = !value; end
            3'd3: begin node = "q2"; level = 1'b0; end
            default: begin node = "qb2"; level = 1'b0; end
        endcase

        // Charge leaves a main node at 1 through its NMOS drain, and enters any other node through a PMOS drain.
        if (level) source = $sformatf("%s_%s VSS", cell_path, node);
        else source = $sformatf("VDD %s_%s", cell_path, node);
        $fdisplay(deck, "istrike%0d %s exp(0 {istrike} %0.3fn 45p %0.3fn 145p)", strikes, source, at, at);
        $fdisplay(deck, ".save v(%s_q1) v(%s_qb1) v(%s_q2) v(%s_qb2) v(WL%0d) v(WLC%0d) v(WLB%0d)", cell_path, cell_path,
                  cell_path, cell_path, row_index, row_index, row_index);
        $fdisplay(deck, ".save @istrike%0d[current]", strikes);

        // written secondaries just before the strike
        high = value ? "q2" : "qb2";
        low = value ? "qb2" : "q2";
        $fdisplay(deck, ".meas tran written_high%0d find v(%s_%s) at=%0.3fn", strikes, cell_path, high, at - 0.1);
        $fdisplay(deck, ".meas tran written_low%0d find v(%s_%s) at=%0.3fn", strikes, cell_path, low, at - 0.1);
        $fdisplay(deck, ".meas tran written_gap%0d param='written_high%0d - written_low%0d'", strikes, strikes, strikes);

        // row lines in hold at the strike
        $fdisplay(deck, ".meas tran strike_wl%0d find v(WL%0d) at=%0.3fn", strikes, row_index, at);
        $fdisplay(deck, ".meas tran strike_wlc%0d find v(WLC%0d) at=%0.3fn", strikes, row_index, at);
        $fdisplay(deck, ".meas tran strike_wlb%0d find v(WLB%0d) at=%0.3fn", strikes, row_index, at);
        $fdisplay(deck, ".meas tran strike_open%0d param='(strike_wl%0d > vdd/2) + (strike_wlc%0d > vdd/2) + (strike_wlb%0d < vdd/2)'",
                  strikes, strikes, strikes, strikes);

        // the charge as the solver took it, and the swing it gave
        $fdisplay(deck, ".meas tran strike_charge%0d integ @istrike%0d[current] from=%0.3fn to=%0.3fn", strikes, strikes,
                  at, at + 2.0);
        $fdisplay(deck, ".meas tran strike_base%0d find v(%s_%s) at=%0.3fn", strikes, cell_path, node, at);
        $fdisplay(deck, ".meas tran strike_peak%0d %s v(%s_%s) from=%0.3fn to=%0.3fn", strikes, level ? "min" : "max",
                  cell_path, node, at, at + 1.0);
        $fdisplay(deck, ".meas tran strike_swing%0d param='abs(strike_peak%0d - strike_base%0d)'", strikes, strikes,
                  strikes);

        // Q1 at the end of the idle cycle
        $fdisplay(deck, ".meas tran struck_idle%0d find v(%s_q1) at=%0.3fn", strikes, cell_path, edge_at + PERIOD - 1.0);
        $fdisplay(deck, ".meas tran struck_idle_error%0d param='struck_idle%0d %s vdd/2'", strikes, strikes,
                  value ? "<" : ">");
        pending_strike[row_index] = strikes;
        strikes++;
    endtask

    // Column bench: the read of a struck cell. The cell counts as upset if Q1 was wrong at the end of the idle
    // cycle or at the end of this read, or if Q reads wrong.
    task automatic judge_strike(input logic [3:0] row_index, input int q_check, input real at);
        int    strike_index;
        string cell_path;
        strike_index = pending_strike[row_index];
        cell_path = $sformatf("xcolumn.xcell%0d", row_index);
        $fdisplay(deck, ".meas tran struck_read%0d find v(%s_q1) at=%0.3fn", strike_index, cell_path, at);
        $fdisplay(deck, ".meas tran struck_read_error%0d param='struck_read%0d %s vdd/2'", strike_index, strike_index,
                  memory[{row_index, 2'(JUDGED)}][0] ? "<" : ">");
        $fdisplay(deck, ".meas tran upset%0d param='max(max(struck_idle_error%0d, struck_read_error%0d), q_error%0d)'",
                  strike_index, strike_index, strike_index, q_check);
        pending_strike[row_index] = -1;
        struck_reads++;
    endtask

    // isolated marker with breakpoints over every strike, because the exp sources set none
    task automatic strike_marker();
        real offsets [7] = '{0.0, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8};
        $fwrite(deck, "vstrike_marker strike_marker 0 pwl(0 0");
        foreach (strike_times[index]) begin
            $fwrite(deck, "\n+");
            foreach (offsets[point]) $fwrite(deck, " %0.3fn %0d", strike_times[index] + offsets[point], point % 2);
        end
        $fdisplay(deck, ")");
        $fdisplay(deck, "rstrike_marker strike_marker 0 1meg");
    endtask

    // the largest or smallest of many measures, folded pairwise
    task automatic extreme(input string name, input string function_name, input string part, input int count);
        string folded;
        folded = $sformatf("%s0", part);
        for (int index = 1; index < count; index++) begin
            $fdisplay(deck, ".meas tran %s_fold%0d param='%s(%s, %s%0d)'", name, index, function_name, folded,
                      part, index);
            folded = $sformatf("%s_fold%0d", name, index);
        end
        $fdisplay(deck, ".meas tran %s param='%s'", name, folded);
    endtask

    // a sum of many measures, in lines of 16 terms
    task automatic total(input string name, input string part, input int count);
        string terms;
        int    groups;
        groups = (count + 15) / 16;
        for (int group = 0; group < groups; group++) begin
            terms = "0";
            for (int index = group * 16; index < count && index < group * 16 + 16; index++)
                terms = {terms, $sformatf(" + %s%0d", part, index)};
            $fdisplay(deck, ".meas tran %s_part%0d param='%s'", name, group, terms);
        end
        terms = "0";
        for (int group = 0; group < groups; group++) terms = {terms, $sformatf(" + %s_part%0d", name, group)};
        $fdisplay(deck, ".meas tran %s param='%s'", name, terms);
    endtask

    // pin changes, folded into PWL sources at the end
    always @(rst_n or cs or we or a or d or m) begin
        changes.push_back($sformatf("%0.3f %0d %0d %0d %0d %0d %0d", $realtime, rst_n, cs, we, a, d, m));
    end

    task automatic pin_source(input string node, input int pin, input int bit_index);
        logic level, last;
        real  at;
        int   fields [6];
        $fwrite(deck, "vstim_%s stim_%s VSS pwl(0 0", node, node);
        last = 1'b0;
        foreach (changes[index]) begin
            void'($sscanf(changes[index], "%f %d %d %d %d %d %d", at, fields[0], fields[1], fields[2], fields[3],
                          fields[4], fields[5]));
            level = fields[pin][bit_index];
            if (level !== last) begin
                $fwrite(deck, "\n+ %0.3fn %s %0.3fn %s", at, last ? "{vdd}" : "0", at + EDGE, level ? "{vdd}" : "0");
                last = level;
            end
        end
        $fdisplay(deck, ")");
        $fdisplay(deck, "xstim_%s stim_%s VSS VSS VDD VDD %s sky130_fd_sc_hd__buf_2", node, node, node);
    endtask

    // a front-end signal of the column bench, changing at each clock edge
    task automatic front_source(input string node, input int field);
        logic level, last;
        real  at;
        int   fields [13];
        $fwrite(deck, "vfront_%s front_%s VSS pwl(0 0", node, node);
        last = 1'b0;
        foreach (front[index]) begin
            void'($sscanf(front[index], "%f %d %d %d %d %d %d %d %d %d %d %d %d %d", at, fields[0], fields[1],
                          fields[2], fields[3], fields[4], fields[5], fields[6], fields[7], fields[8], fields[9],
                          fields[10], fields[11], fields[12]));
            level = fields[field][0];
            if (level !== last) begin
                $fwrite(deck, "\n+ %0.3fn %s %0.3fn %s", at, last ? "{vdd}" : "0", at + EDGE, level ? "{vdd}" : "0");
                last = level;
            end
        end
        $fdisplay(deck, ")");
        $fdisplay(deck, "xfront_%s front_%s VSS VSS VDD VDD %s sky130_fd_sc_hd__buf_2", node, node, node);
    endtask

    task automatic write_sources();
        pin_source("RST_N", 0, 0);
        pin_source("CS", 1, 0);
        if (ALL_COLUMNS) begin
            pin_source("WE", 2, 0);
            for (int bit_index = 0; bit_index < 6; bit_index++) pin_source($sformatf("A%0d", bit_index), 3, bit_index);
            for (int bit_index = 0; bit_index < 4; bit_index++) pin_source($sformatf("D%0d", bit_index), 4, bit_index);
            for (int bit_index = 0; bit_index < 4; bit_index++) pin_source($sformatf("M%0d", bit_index), 5, bit_index);
        end else begin
            front_source("READ_CYCLE", 0);
            front_source("WRITE_CYCLE", 1);
            front_source("WL_ON", 2);
            front_source("CUT_ON", 3);
            front_source("SENSE_ON", 4);
            front_source("A1_Q", 5);
            front_source("A0_Q", 6);
            front_source("D0_Q", 7);
            front_source("M0_Q", 8);
            front_source("HIGH0", 9);
            front_source("HIGH3", 10);
            front_source("LOW0", 11);
            front_source("LOW3", 12);
        end
    endtask

    initial begin
        string path;
        for (int word = 0; word < 64; word++) memory[word] = 4'b0000;
        for (int row_index = 0; row_index < 16; row_index++) pending_strike[row_index] = -1;
        q = 4'b0000;
        if (!$value$plusargs("output=%s", path)) $fatal(1, "give +output=FILE");
        deck = $fopen(path, "w");
        if (deck == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(deck, "* Generated by tb/stimulus.sv (pattern %0d, restore interval %0d cycles).", PATTERN, RESTORE_CYCLES);
        $fdisplay(deck, "* Processor pins through kit buffers, and the checks of Q and of the cell nodes.");

        wait (done === 1'b1);
        @(posedge clk);
        @(posedge clk);
        $fdisplay(deck, "");
        write_sources();
        $fdisplay(deck, "");
        $fdisplay(deck, ".param t_first_access=%0.3fn t_last_access=%0.3fn", first_access, last_access);
        // the column bench stops at its last check, with no idle cycles after it
        $fdisplay(deck, ".tran 0.25n %0.3fn uic", ALL_COLUMNS ? $realtime : last_access);
        total("read_errors", "q_error", checks);
        if (cell_checks > 0) total("cell_errors", "cell_error", cell_checks);
        else $fdisplay(deck, ".meas tran cell_errors param='0'");
        if (!ALL_COLUMNS) begin
            check_controller();
            total("controller_errors", "controller_error", controller_checks);
        end
        if (reads > 0) begin
            total("sae_late", "sae_late", reads);
            extreme("bl_diff_least", "min", "bl_diff", reads);
            extreme("wl_to_sae_least", "min", "wl_to_sae", reads);
            extreme("kick_most", "max", "kick", reads);
            extreme("kick_share_most", "max", "kick_share", reads);
            extreme("neighbour_sag_most", "max", "sag", reads);
        end
        if (levels > 0) begin
            extreme("judged_secondary_low_max", "max", "secondary_low", levels);
            extreme("judged_secondary_high_min", "min", "secondary_high", levels);
        end
        if (strikes > 0) begin
            if (struck_reads != strikes) $fatal(1, "%0d strikes but %0d reads of struck cells", strikes, struck_reads);
            strike_marker();
            total("struck_upsets", "upset", strikes);
            total("strike_opens", "strike_open", strikes);
            extreme("written_gap_least", "min", "written_gap", strikes);
            extreme("strike_swing_least", "min", "strike_swing", strikes);
            extreme("strike_charge_least", "min", "strike_charge", strikes);
            extreme("strike_charge_most", "max", "strike_charge", strikes);
        end

        // An empty set defines no figure, so a deck that uses one fails rather than reading zero.
        if (timed_bits > 0) extreme("clock_to_q_worst", "max", "clock_to_q", timed_bits);
        if (metered_cycles > 0) begin
            total("metered_charge", "charge", metered_cycles);
            $fdisplay(deck, ".meas tran metered_current param='metered_charge / %0.3fn'", metered_cycles * PERIOD);
        end
        $fdisplay(deck, "* %0d checks of Q and %0d of cell nodes over %0d cycles", checks, cell_checks, edges);
        if (ALL_COLUMNS)
            $fdisplay(deck, "* %0d reads timed on %0d bits of Q, %0d untimed, and %0d cycles metered", timed_reads,
                      timed_bits, untimed_reads, metered_cycles);
        $fclose(deck);
        $finish;
    end

endmodule
