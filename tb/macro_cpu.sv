// Bench processor for the transistor benches: plays one access list into the macro's pins and checks Q.
// An access is presented until an edge where READY is high; read data is checked at the following edge.
`timescale 1ns / 1ps

module macro_cpu #(
    parameter int PATTERN = 0,       // 0 function, 1 column, 2 read access, 4 column reference, 5 column strike
    parameter int RESET_CYCLES = 2,
    parameter logic [3:0] CHECKED = 4'b1111,
    parameter real OUTPUT_DELAY = 2.0
) (
    input  logic       clk,
    input  logic       ready,
    input  logic [3:0] q,
    output logic       rst_n,
    output logic       cs,
    output logic       we,
    output logic [5:0] a,
    output logic [3:0] d,
    output logic [3:0] m,
    output logic       mark,
    output logic       metering,
    output logic [2:0] strike,
    output logic       done,
    output logic [7:0] errors
);

    // an access: idle, we, a[5:0], d[3:0], m[3:0], mark
    typedef logic [16:0] access_t;

    access_t    accesses [128];
    logic       metered [128];
    logic [2:0] struck [128];
    logic [3:0] expected [64];
    int         length;
    int         pc;
    int         cycle;
    logic       check_pending;
    logic [3:0] check_value;
    int         error_count;

    function automatic access_t write(input int row, input int column, input logic [3:0] data,
                                      input logic [3:0] mask = 4'b1111);
        return {1'b0, 1'b1, 6'(row * 4 + column), data, mask, 1'b0};
    endfunction

    function automatic access_t read(input int row, input int column);
        return {1'b0, 1'b0, 6'(row * 4 + column), 4'b0, 4'b0, 1'b0};
    endfunction

    function automatic access_t pause();
        return {1'b1, 1'b0, 6'b0, 4'b0, 4'b0, 1'b0};
    endfunction

    // node struck in an idle cycle, in each cell of rows 0 and 15 of the column bench
    localparam logic [2:0] STRIKE_NONE = 3'd0;
    localparam logic [2:0] STRIKE_Q1 = 3'd1;
    localparam logic [2:0] STRIKE_QB1 = 3'd2;
    localparam logic [2:0] STRIKE_Q2 = 3'd3;
    localparam logic [2:0] STRIKE_QB2 = 3'd4;

    function automatic logic [3:0] checkerboard(input int row);
        return row[0] ? 4'b1010 : 4'b0101;
    endfunction

    initial begin
        length = 0;
        for (int index = 0; index < 128; index++) begin
            metered[index] = 1'b0;
            struck[index] = STRIKE_NONE;
        end
        case (PATTERN)
            // Checkerboard on one word a row, each row read after every row is written, then the inverse written
            // and read back row by row, then masked writes to rows 5 and 10. The inverse pass runs from row 15
            // down, so every read after the first finds Q holding the complement of what it reads, except the
            // masked read of row 5, which changes two bits.
            0: begin
                for (int row = 0; row < 16; row++) accesses[length++] = write(row, row % 4, checkerboard(row));
                accesses[length++] = pause();
                for (int row = 0; row < 16; row++) accesses[length++] = read(row, row % 4);
                for (int row = 15; row >= 0; row--) begin
                    metered[length] = 1'b1;
                    accesses[length++] = write(row, row % 4, ~checkerboard(row));
                    metered[length] = 1'b1;
                    accesses[length++] = read(row, row % 4);
                end

                // The other words of the judged rows start from the complement of these values (PRESET in the
                // Makefile), so one write flips every cell and leaves the secondaries where a write puts them.
                accesses[length++] = write(5, 0, 4'b0110);
                accesses[length++] = write(5, 2, 4'b1001);
                accesses[length++] = write(5, 3, 4'b0011);
                accesses[length++] = write(5, 1, checkerboard(5), 4'b0101) | 17'b1;
                accesses[length++] = read(5, 1);
                accesses[length++] = write(10, 0, 4'b1001);
                accesses[length++] = write(10, 1, 4'b0110);
                accesses[length++] = write(10, 3, 4'b1100);
                accesses[length++] = write(10, 2, 4'b0101, 4'b0101) | 17'b1;
                accesses[length++] = read(10, 2);
            end

            // Bit 0 of column 1, which has a neighbour column on each side. The neighbours hold 1 in row 15 and 0
            // in row 0, the value the cell is read with, so in every read the neighbour cell beside the high
            // bitline pulls on its line, against its own precharge. Each half-select writes that neighbour and
            // pulls its line low beside the held cell's high bitline. Every write and every half-select is read
            // in the next cycle.
            1: begin
                accesses[length++] = write(15, 1, 4'b1111) | 17'b1;
                accesses[length++] = read(15, 1);
                accesses[length++] = write(15, 0, 4'b1111) | 17'b1;
                accesses[length++] = read(15, 1);
                accesses[length++] = write(0, 1, 4'b0000) | 17'b1;
                accesses[length++] = read(0, 1);
                accesses[length++] = write(0, 2, 4'b0000) | 17'b1;
                accesses[length++] = read(0, 1);
            end

            // far word written, then read after a read of the opposite data
            2: begin
                accesses[length++] = write(15, 3, 4'b0101);
                accesses[length++] = write(0, 0, 4'b1010);
                accesses[length++] = read(0, 0);
                accesses[length++] = read(15, 3);
                accesses[length++] = read(0, 0);
                accesses[length++] = read(15, 3);
            end

            // The column pattern of the full column bench, moved to column 1: the reduced bench runs it with the
            // neighbours quiet, for the comparison with that bench.
            4: begin
                accesses[length++] = write(15, 1, 4'b1111) | 17'b1;
                accesses[length++] = read(15, 1);
                accesses[length++] = write(15, 2, 4'b0000) | 17'b1;
                accesses[length++] = write(15, 1, 4'b0000) | 17'b1;
                accesses[length++] = read(15, 1);
                accesses[length++] = write(15, 3, 4'b1111) | 17'b1;
                accesses[length++] = write(0, 1, 4'b1111) | 17'b1;
                accesses[length++] = read(0, 1);
            end

            // Strikes on freshly written cells of column 1. Each group writes rows 15 and 0, so that both cells
            // flip, then strikes one node of each in an idle cycle and reads both. The values alternate between
            // groups, so Q1 and QB1 are struck holding 1 in one cell and 0 in the other. The first idle edge
            // after calibration starts the controller's restore of row 0, so it is spent ahead of the writes and
            // every strike falls in hold.
            5: begin
                accesses[length++] = pause();
                for (int group = 0; group < 4; group++) begin
                    logic value;
                    value = !group[0];
                    accesses[length++] = write(15, 1, {4{value}}) | 17'b1;
                    accesses[length++] = write(0, 1, {4{!value}}) | 17'b1;
                    struck[length] = 3'(STRIKE_Q1 + group);
                    accesses[length++] = pause();
                    accesses[length++] = read(15, 1);
                    accesses[length++] = read(0, 1);
                end
            end
        endcase
    end

    // expected contents of each word, kept as the accesses is accepted
    initial begin
        for (int word = 0; word < 64; word++) expected[word] = 4'b0000;
    end

    always @(posedge clk) begin : step
        logic       accepted, idled;
        access_t    now;

        now = accesses[pc];
        cycle <= cycle + 1;
        check_pending <= 1'b0;
        if (check_pending && (q & CHECKED) !== (check_value & CHECKED)) error_count <= error_count + 1;

        accepted = cycle >= RESET_CYCLES && pc < length && cs === 1'b1 && ready === 1'b1;
        // A pause waits for READY like an access, so one placed first is not spent during calibration.
        idled = cycle >= RESET_CYCLES && pc < length && now[16] && cs === 1'b0 && ready === 1'b1;
        mark <= #(OUTPUT_DELAY) accepted && now[0];
        metering <= #(OUTPUT_DELAY) accepted && metered[pc];
        strike <= #(OUTPUT_DELAY) idled ? struck[pc] : STRIKE_NONE;

        if (accepted && now[15]) begin
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (now[1 + bit_index]) expected[now[14:9]][bit_index] = now[5 + bit_index];
        end else if (accepted) begin
            check_pending <= 1'b1;
            check_value <= expected[now[14:9]];
        end
        if (accepted || idled) pc = pc + 1;
        now = accesses[pc];

        // present the next access until an edge takes it
        rst_n <= #(OUTPUT_DELAY) (cycle + 1 >= RESET_CYCLES);
        if (cycle + 1 >= RESET_CYCLES && pc < length) begin
            cs <= #(OUTPUT_DELAY) !now[16];
            we <= #(OUTPUT_DELAY) now[15];
            a <= #(OUTPUT_DELAY) now[14:9];
            d <= #(OUTPUT_DELAY) now[8:5];
            m <= #(OUTPUT_DELAY) now[4:1];
        end else begin
            cs <= #(OUTPUT_DELAY) 1'b0;
            we <= #(OUTPUT_DELAY) 1'b0;
        end
    end

    initial begin
        cycle = 0;
        pc = 0;
        error_count = 0;
        check_pending = 1'b0;
        check_value = 4'b0;
        rst_n = 1'b0;
        cs = 1'b0;
        we = 1'b0;
        a = 6'b0;
        d = 4'b0;
        m = 4'b0;
        mark = 1'b0;
        metering = 1'b0;
        strike = STRIKE_NONE;
    end

    assign done = (pc == length) && !check_pending;
    assign errors = error_count > 255 ? 8'd255 : 8'(error_count);

endmodule
