// Row controller testbench

`timescale 1ps/1ps

module row_controller_bench #(
    parameter NAME = "sl16x16",
    parameter ROWS = 16,
    parameter COLS = 16,
    parameter SPLIT_SL = 1,
    parameter ADDRESS_BITS = 4
) ();

    localparam PAIRS = ROWS / 2;
    localparam PERIOD = 1000;
    localparam [ROWS-1:0] RWL_IDLE = SPLIT_SL ? {ROWS{1'b1}} : {ROWS{1'b0}};

    localparam [1:0] DONE_REPLICA = 2'd0;
    localparam [1:0] DONE_NEVER = 2'd1;
    localparam [1:0] DONE_STUCK = 2'd2;

    reg clk = 1'b0;
    reg rst_n;
    reg start = 1'b0;
    reg [ADDRESS_BITS-1:0] a = {ADDRESS_BITS{1'b0}};
    reg [ADDRESS_BITS-1:0] b = {ADDRESS_BITS{1'b0}};
    wire done;
    reg [COLS-1:0] sense_or;
    reg [COLS-1:0] sense_nor;
    reg [COLS-1:0] sense_and;
    reg [COLS-1:0] sense_nand;
    wire PRE_N;
    wire [PAIRS-1:0] SL_SEL;
    wire [ROWS-1:0] RWL_IN;
    wire [COLS-1:0] result_or;
    wire [COLS-1:0] result_nor;
    wire [COLS-1:0] result_and;
    wire [COLS-1:0] result_nand;
    wire valid;
    wire busy;
    wire timeout;

    integer errors = 0;
    integer checks = 0;
    reg [8*48-1:0] case_name = "";

    row_controller #(
        .ROWS(ROWS),
        .COLS(COLS),
        .SPLIT_SL(SPLIT_SL)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .a(a),
        .b(b),
        .done(done),
        .sense_or(sense_or),
        .sense_nor(sense_nor),
        .sense_and(sense_and),
        .sense_nand(sense_nand),
        .PRE_N(PRE_N),
        .SL_SEL(SL_SEL),
        .RWL_IN(RWL_IN),
        .result_or(result_or),
        .result_nor(result_nor),
        .result_and(result_and),
        .result_nand(result_nand),
        .valid(valid),
        .busy(busy),
        .timeout(timeout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Bench memory
    // Every row's low eight columns hold four ones, and no two rows hold complementary
    // bytes, so every read of two rows meets the cases 00, 01, 10 and 11.
    reg [COLS-1:0] memory [0:ROWS-1];
    reg [7:0] balanced [0:ROWS-1];

    initial begin : fill
        integer value;
        integer count;
        integer row;
        integer column;

        count = 0;
        for (value = 0; value < 128 && count < ROWS; value = value + 1) begin
            if (ones(value[7:0]) == 4) begin
                balanced[count] = value[7:0];
                count = count + 1;
            end
        end
        for (row = 0; row < ROWS; row = row + 1)
            for (column = 0; column < COLS; column = column + 1)
                memory[row][column] = column < 8 ? balanced[row][column]
                                                 : balanced[(row + 7) % ROWS][column % 8];
    end

    function integer ones(input [7:0] value);
        integer i;
        begin
            ones = 0;
            for (i = 0; i < 8; i = i + 1)
                ones = ones + value[i];
        end
    endfunction

    // Replica and sense columns
    // A row reads only while its SL is low, which in the split-SL tile needs the pair's
    // SL_SEL. A one-row read (a equal to b) sees one stack at most, so AND stays 0.
    reg [1:0] done_mode = DONE_REPLICA;
    reg replica_done = 1'b0;
    integer rise_delay = 1600;
    integer fall_delay = 300;
    reg stick_in_sl_low = 1'b0;

    assign done = done_mode == DONE_STUCK ? 1'b1
                : done_mode == DONE_NEVER ? 1'b0
                : replica_done;

    function [ROWS-1:0] pair_rows(input [PAIRS-1:0] select);
        integer pair;
        begin
            pair_rows = {ROWS{1'b0}};
            for (pair = 0; pair < PAIRS; pair = pair + 1)
                if (select[pair])
                    pair_rows = pair_rows | ({{(ROWS-2){1'b0}}, 2'b11} << (2 * pair));
        end
    endfunction

    wire [ROWS-1:0] powered = SPLIT_SL ? pair_rows(SL_SEL) : {ROWS{1'b1}};
    wire [ROWS-1:0] reading = PRE_N === 1'b1 ? RWL_IN & powered : {ROWS{1'b0}};
    wire evaluating = |reading;

    initial precharge_sense;

    // Set the sense outputs of precharged columns
    task precharge_sense;
        begin
            sense_or = {COLS{1'b0}};
            sense_nor = {COLS{1'b1}};
            sense_and = {COLS{1'b0}};
            sense_nand = {COLS{1'b1}};
        end
    endtask

    // Set the sense outputs from the stored ones of the rows being read
    // Columns that are never frozen fall on, so a single stack passes the low trip too.
    task freeze_sense(input [ROWS-1:0] rows, input overrun);
        integer column;
        integer row;
        integer stacks;
        begin
            for (column = 0; column < COLS; column = column + 1) begin
                stacks = 0;
                for (row = 0; row < ROWS; row = row + 1)
                    if (rows[row] && memory[row][column])
                        stacks = stacks + 1;
                sense_or[column] = stacks >= 1;
                sense_and[column] = overrun ? stacks >= 1 : stacks >= 2;
                sense_nor[column] = !sense_or[column];
                sense_nand[column] = !sense_and[column];
            end
        end
    endtask

    // A stuck DONE keeps every RWL off in the drivers, so nothing is read
    always @(posedge evaluating) begin : replica_rise
        if (done_mode != DONE_STUCK) begin
            #(rise_delay);
            freeze_sense(reading, done_mode == DONE_NEVER);
            if (done_mode == DONE_REPLICA)
                replica_done = 1'b1;
        end
    end

    always @(negedge PRE_N) begin : replica_fall
        disable replica_rise;
        #(fall_delay);
        replica_done = 1'b0;
        precharge_sense;
    end

    // Checks
    task check(input [8*16-1:0] signal, input [31:0] actual, input [31:0] wanted);
        begin
            checks = checks + 1;
            if (actual !== wanted) begin
                errors = errors + 1;
                $display("row_controller_tb: ERROR %0s %0s at %0t ps: %0s is %h, expected %h",
                         NAME, case_name, $time, signal, actual, wanted);
            end
        end
    endtask

    task expect_outputs(input pre_n, input [PAIRS-1:0] sl_sel, input [ROWS-1:0] rwl_in,
                        input want_busy, input want_valid, input want_timeout);
        begin
            check("PRE_N", PRE_N, pre_n);
            check("SL_SEL", SL_SEL, sl_sel);
            check("RWL_IN", RWL_IN, rwl_in);
            check("busy", busy, want_busy);
            check("valid", valid, want_valid);
            check("timeout", timeout, want_timeout);
        end
    endtask

    task expect_results(input [COLS-1:0] want_or, input [COLS-1:0] want_nor,
                        input [COLS-1:0] want_and, input [COLS-1:0] want_nand);
        begin
            check("result_or", result_or, want_or);
            check("result_nor", result_nor, want_nor);
            check("result_and", result_and, want_and);
            check("result_nand", result_nand, want_nand);
        end
    endtask

    task expect_idle(input want_valid, input want_timeout);
        expect_outputs(1'b0, {PAIRS{1'b0}}, RWL_IDLE, 1'b0, want_valid, want_timeout);
    endtask

    // Give the SL_SEL and RWL_IN bits of a read of rows row_a and row_b
    function [PAIRS-1:0] pairs_of(input integer row_a, input integer row_b);
        pairs_of = ({{(PAIRS-1){1'b0}}, 1'b1} << (row_a / 2)) | ({{(PAIRS-1){1'b0}}, 1'b1} << (row_b / 2));
    endfunction

    function [ROWS-1:0] rows_of(input integer row_a, input integer row_b);
        rows_of = ({{(ROWS-1){1'b0}}, 1'b1} << row_a) | ({{(ROWS-1){1'b0}}, 1'b1} << row_b);
    endfunction

    // Compute the four results of rows a and b from the bench memory
    task expected(input integer row_a, input integer row_b,
                  output [COLS-1:0] want_or, output [COLS-1:0] want_nor,
                  output [COLS-1:0] want_and, output [COLS-1:0] want_nand);
        integer column;
        integer stored;
        begin
            for (column = 0; column < COLS; column = column + 1) begin
                stored = memory[row_a][column];
                if (row_b != row_a)
                    stored = stored + memory[row_b][column];
                want_or[column] = stored >= 1;
                want_and[column] = stored == 2;
                want_nor[column] = stored == 0;
                want_nand[column] = stored != 2;
            end
        end
    endtask

    // Check that a read of two rows meets the cases 00, 01, 10 and 11
    task expect_cases(input integer row_a, input integer row_b);
        integer column;
        reg [3:0] seen;
        begin
            seen = 4'b0000;
            for (column = 0; column < COLS; column = column + 1)
                seen[{memory[row_a][column], memory[row_b][column]}] = 1'b1;
            check("memory cases", seen, row_a == row_b ? 4'b1001 : 4'b1111);
        end
    endtask

    // Operation
    // Start a read of rows row_a and row_b half a clock before an edge and check every cycle
    // until the controller is idle again. Evaluation lasts clocks cycles, and done_taken
    // says whether the sample or the timeout ends it. With hold set, start stays high.
    task operation(input integer row_a, input integer row_b, input integer clocks,
                   input done_taken, input hold);
        reg [COLS-1:0] old_or;
        reg [COLS-1:0] old_nor;
        reg [COLS-1:0] old_and;
        reg [COLS-1:0] old_nand;
        reg [COLS-1:0] want_or;
        reg [COLS-1:0] want_nor;
        reg [COLS-1:0] want_and;
        reg [COLS-1:0] want_nand;
        reg [PAIRS-1:0] pairs;
        reg [ROWS-1:0] rows;
        integer cycle;
        begin
            old_or = result_or;
            old_nor = result_nor;
            old_and = result_and;
            old_nand = result_nand;
            expect_cases(row_a, row_b);
            expected(row_a, row_b, want_or, want_nor, want_and, want_nand);
            if (!done_taken) begin
                want_or = old_or;
                want_nor = old_nor;
                want_and = old_and;
                want_nand = old_nand;
            end
            pairs = pairs_of(row_a, row_b);
            rows = rows_of(row_a, row_b);

            // Request
            @(negedge clk);
            a = row_a;
            b = row_b;
            start = 1'b1;

            // SL low
            @(posedge clk);
            #1;
            expect_outputs(1'b0, pairs, {ROWS{1'b0}}, 1'b1, 1'b0, 1'b0);
            expect_results(old_or, old_nor, old_and, old_nand);

            // Raise DONE while SL is low and before any RWL rises
            if (stick_in_sl_low)
                done_mode = DONE_STUCK;

            // Change the addresses, which the controller holds from the start edge
            if (!hold)
                start = 1'b0;
            a = ~row_a;
            b = ~row_b;

            // Evaluate
            for (cycle = 0; cycle < clocks; cycle = cycle + 1) begin
                @(posedge clk);
                #1;
                expect_outputs(1'b1, pairs, rows, 1'b1, 1'b0, 1'b0);
                expect_results(old_or, old_nor, old_and, old_nand);
            end

            // Sample or timeout, then restore
            @(posedge clk);
            #1;
            expect_outputs(1'b0, {PAIRS{1'b0}}, {ROWS{1'b0}}, 1'b1, done_taken, !done_taken);
            expect_results(want_or, want_nor, want_and, want_nand);

            // Idle
            @(posedge clk);
            #1;
            expect_idle(done_taken, !done_taken);
            expect_results(want_or, want_nor, want_and, want_nand);
        end
    endtask

    // Check idle outputs and held results for a number of clocks
    task idle_clocks(input integer clocks, input want_valid, input want_timeout);
        reg [COLS-1:0] old_or;
        reg [COLS-1:0] old_nor;
        reg [COLS-1:0] old_and;
        reg [COLS-1:0] old_nand;
        begin
            old_or = result_or;
            old_nor = result_nor;
            old_and = result_and;
            old_nand = result_nand;
            repeat (clocks) begin
                @(posedge clk);
                #1;
                expect_idle(want_valid, want_timeout);
                expect_results(old_or, old_nor, old_and, old_nand);
            end
        end
    endtask

    // Assert reset between edges and check that every output is idle at once
    task reset_now;
        begin
            rst_n = 1'b0;
            #1;
            expect_idle(1'b0, 1'b0);
            expect_results({COLS{1'b0}}, {COLS{1'b0}}, {COLS{1'b0}}, {COLS{1'b0}});
        end
    endtask

    // Release reset half a clock before an edge
    task release_reset;
        begin
            @(negedge clk);
            start = 1'b0;
            rst_n = 1'b1;
        end
    endtask

    task begin_case(input [8*48-1:0] name);
        begin
            case_name = name;
            $display("row_controller_tb: %0s %0s", NAME, name);
        end
    endtask

    // Read with DONE a given time after the RWL rise, and the number of clocks it must evaluate
    // Edges are counted from the RWL rise, which is edge 0.
    task offset_read(input integer delay, input integer clocks, input done_taken);
        begin
            if (delay % PERIOD < PERIOD / 2)
                $display("row_controller_tb: %0s   DONE %0d ps after the RWL rise, %0d ps after edge %0d, %0s after %0d clocks",
                         NAME, delay, delay % PERIOD, delay / PERIOD, done_taken ? "sample" : "timeout", clocks);
            else
                $display("row_controller_tb: %0s   DONE %0d ps after the RWL rise, %0d ps before edge %0d, %0s after %0d clocks",
                         NAME, delay, PERIOD - delay % PERIOD, delay / PERIOD + 1, done_taken ? "sample" : "timeout", clocks);
            rise_delay = delay;
            operation(3, ROWS - 4, clocks, done_taken, 1'b0);
        end
    endtask

    // Cases
    task run;
        begin
            // Reset
            begin_case("reset and idle levels");
            check("address bits", dut.ADDRESS_BITS, ADDRESS_BITS);
            rst_n = 1'b0;
            #1;
            expect_idle(1'b0, 1'b0);
            expect_results({COLS{1'b0}}, {COLS{1'b0}}, {COLS{1'b0}}, {COLS{1'b0}});
            repeat (2) @(posedge clk);
            release_reset;
            idle_clocks(3, 1'b0, 1'b0);

            // Phases with the rows in two pairs
            begin_case("rows in two pairs, every phase");
            operation(0, ROWS - 1, 4, 1'b1, 1'b0);
            idle_clocks(2, 1'b1, 1'b0);

            begin_case("rows in one pair");
            operation(ROWS - 2, ROWS - 1, 4, 1'b1, 1'b0);

            begin_case("one row");
            operation(5, 5, 4, 1'b1, 1'b0);

            begin_case("higher row as a");
            operation(ROWS - 1, 2, 4, 1'b1, 1'b0);

            // DONE near a clock edge
            // The two flip-flops take DONE at the first edge after it rises, and the
            // controller samples two edges later.
            begin_case("DONE offsets from the clock edge");
            offset_read(1, 3, 1'b1);
            offset_read(998, 3, 1'b1);
            offset_read(1600, 4, 1'b1);
            offset_read(1900, 4, 1'b1);
            offset_read(1990, 4, 1'b1);
            offset_read(1998, 4, 1'b1);
            offset_read(2001, 5, 1'b1);
            offset_read(3600, 6, 1'b1);
            offset_read(3998, 6, 1'b1);
            offset_read(4001, 6, 1'b0);
            offset_read(4600, 6, 1'b0);
            rise_delay = 1600;

            // DONE never rises
            begin_case("DONE never rises");
            operation(0, ROWS - 1, 4, 1'b1, 1'b0);
            done_mode = DONE_NEVER;
            operation(ROWS - 2, ROWS - 1, 6, 1'b0, 1'b0);
            idle_clocks(2, 1'b0, 1'b1);
            done_mode = DONE_REPLICA;
            operation(ROWS - 2, ROWS - 1, 4, 1'b1, 1'b0);

            // DONE stuck high
            begin_case("DONE high from three clocks before start");
            done_mode = DONE_STUCK;
            idle_clocks(3, 1'b1, 1'b0);
            operation(0, 1, 6, 1'b0, 1'b0);
            done_mode = DONE_REPLICA;
            operation(0, 1, 4, 1'b1, 1'b0);

            begin_case("DONE high from 999 ps before start");
            @(posedge clk);
            #1;
            done_mode = DONE_STUCK;
            operation(2, ROWS - 3, 6, 1'b0, 1'b0);
            done_mode = DONE_REPLICA;
            operation(2, ROWS - 3, 4, 1'b1, 1'b0);

            begin_case("DONE high from the SL low phase");
            stick_in_sl_low = 1'b1;
            operation(ROWS - 1, 3, 6, 1'b0, 1'b0);
            stick_in_sl_low = 1'b0;
            done_mode = DONE_REPLICA;
            operation(ROWS - 1, 3, 4, 1'b1, 1'b0);

            // Reset during an operation
            begin_case("reset in SL low");
            @(negedge clk);
            a = 1;
            b = ROWS - 2;
            start = 1'b1;
            @(posedge clk);
            #1;
            expect_outputs(1'b0, pairs_of(1, ROWS - 2), {ROWS{1'b0}}, 1'b1, 1'b0, 1'b0);
            #300;
            reset_now;
            @(posedge clk);
            #1;
            expect_idle(1'b0, 1'b0);
            release_reset;
            idle_clocks(2, 1'b0, 1'b0);
            operation(1, ROWS - 2, 4, 1'b1, 1'b0);

            begin_case("reset in evaluate");
            @(negedge clk);
            a = 4;
            b = 6;
            start = 1'b1;
            @(posedge clk);
            #1;
            start = 1'b0;
            @(posedge clk);
            #1;
            expect_outputs(1'b1, pairs_of(4, 6), rows_of(4, 6), 1'b1, 1'b0, 1'b0);
            @(posedge clk);
            #300;
            reset_now;
            @(posedge clk);
            #1;
            expect_idle(1'b0, 1'b0);
            release_reset;
            idle_clocks(4, 1'b0, 1'b0);
            operation(4, 6, 4, 1'b1, 1'b0);

            // Back to back
            begin_case("back to back, start held high");
            operation(0, ROWS - 1, 4, 1'b1, 1'b1);
            operation(ROWS - 2, ROWS - 1, 4, 1'b1, 1'b1);
            operation(5, 5, 4, 1'b1, 1'b1);
            operation(3, 4, 4, 1'b1, 1'b0);

            begin_case("back to back, start right after busy falls");
            operation(ROWS - 1, 0, 4, 1'b1, 1'b0);
            start = 1'b1;
            operation(6, 7, 4, 1'b1, 1'b0);
            start = 1'b1;
            operation(2, 2, 4, 1'b1, 1'b0);

            // Held results
            begin_case("results held until the next start");
            operation(ROWS - 2, 1, 4, 1'b1, 1'b0);
            idle_clocks(5, 1'b1, 1'b0);
            done_mode = DONE_NEVER;
            operation(0, ROWS - 1, 6, 1'b0, 1'b0);
            idle_clocks(3, 1'b0, 1'b1);
            done_mode = DONE_REPLICA;
            operation(0, ROWS - 1, 4, 1'b1, 1'b0);
            idle_clocks(2, 1'b1, 1'b0);
        end
    endtask

endmodule

module row_controller_tb;

    localparam CLOCK_LIMIT = 100000;

    integer errors;
    integer checks;

    row_controller_bench #(.NAME("sl16x16"), .ROWS(16), .COLS(16), .SPLIT_SL(1), .ADDRESS_BITS(4)) split_16 ();
    row_controller_bench #(.NAME("plain16x16"), .ROWS(16), .COLS(16), .SPLIT_SL(0), .ADDRESS_BITS(4)) plain_16 ();
    row_controller_bench #(.NAME("sl8x8"), .ROWS(8), .COLS(8), .SPLIT_SL(1), .ADDRESS_BITS(3)) split_8 ();

    initial begin
        split_16.run;
        plain_16.run;
        split_8.run;

        // Count
        errors = split_16.errors + plain_16.errors + split_8.errors;
        checks = split_16.checks + plain_16.checks + split_8.checks;
        if (checks == 0) begin
            $display("row_controller_tb: ERROR no check ran");
            errors = errors + 1;
        end
        $display("row_controller_tb: %0d checks", checks);
        $display("row_controller_tb: %0d errors", errors);
        if (errors != 0)
            $fatal(1, "row_controller_tb: failed");
        $finish(0);
    end

    // Stop a bench that hangs after a fixed number of clocks
    initial begin
        #(CLOCK_LIMIT * 1000);
        $display("row_controller_tb: ERROR still running after %0d clocks", CLOCK_LIMIT);
        $display("row_controller_tb: %0d errors", split_16.errors + plain_16.errors + split_8.errors + 1);
        $fatal(1, "row_controller_tb: failed");
    end

endmodule
