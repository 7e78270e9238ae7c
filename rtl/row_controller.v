// Row controller

module row_controller #(
    parameter ROWS = 16,
    parameter COLS = 16,
    // 1 for the split-SL tile, whose RWL_IN are high in idle, 0 for the plain twin
    parameter SPLIT_SL = 1,
    // Clocks that the sample waits for DONE, before the synchroniser's two
    parameter TIMEOUT_CLOCKS = 4,
    parameter ADDRESS_BITS = $clog2(ROWS)
) (
    input  wire                   clk,
    input  wire                   rst_n,
    input  wire                   start,
    input  wire [ADDRESS_BITS-1:0] a,
    input  wire [ADDRESS_BITS-1:0] b,
    input  wire                   done,
    input  wire [COLS-1:0]        sense_or,
    input  wire [COLS-1:0]        sense_nor,
    input  wire [COLS-1:0]        sense_and,
    input  wire [COLS-1:0]        sense_nand,
    output reg                    PRE_N,
    output reg  [ROWS/2-1:0]      SL_SEL,
    output reg  [ROWS-1:0]        RWL_IN,
    output reg  [COLS-1:0]        result_or,
    output reg  [COLS-1:0]        result_nor,
    output reg  [COLS-1:0]        result_and,
    output reg  [COLS-1:0]        result_nand,
    output reg                    valid,
    output reg                    busy,
    output reg                    timeout
);

    localparam SYNC_CLOCKS = 2;
    localparam LIMIT = TIMEOUT_CLOCKS + SYNC_CLOCKS;
    localparam COUNT_BITS = $clog2(LIMIT + 1);

    localparam [1:0] IDLE = 2'd0;
    localparam [1:0] SL_LOW = 2'd1;
    localparam [1:0] EVALUATE = 2'd2;
    localparam [1:0] RESTORE = 2'd3;

    localparam [ROWS-1:0] RWL_IDLE = SPLIT_SL ? {ROWS{1'b1}} : {ROWS{1'b0}};

    reg [1:0] phase;
    reg [ADDRESS_BITS-1:0] row_a;
    reg [ADDRESS_BITS-1:0] row_b;
    reg [COUNT_BITS-1:0] count;
    reg done_meta;
    reg done_sync;
    reg done_was_low;

    // Take DONE only after it was seen low from the RWL rise on, so a stale DONE ends nothing
    wire take = phase == EVALUATE && done_sync && done_was_low;
    wire expire = phase == EVALUATE && !take && count == LIMIT - 1;

    // Pass the replica's asynchronous DONE through two flip-flops
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
        end else begin
            done_meta <= done;
            done_sync <= done_meta;
        end
    end

    // Step through the phases
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            row_a <= {ADDRESS_BITS{1'b0}};
            row_b <= {ADDRESS_BITS{1'b0}};
            count <= {COUNT_BITS{1'b0}};
            done_was_low <= 1'b0;
            PRE_N <= 1'b0;
            SL_SEL <= {(ROWS/2){1'b0}};
            RWL_IN <= RWL_IDLE;
            result_or <= {COLS{1'b0}};
            result_nor <= {COLS{1'b0}};
            result_and <= {COLS{1'b0}};
            result_nand <= {COLS{1'b0}};
            valid <= 1'b0;
            busy <= 1'b0;
            timeout <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (start) begin
                        // Pull the selected pairs' SLs low and drop every RWL_IN
                        phase <= SL_LOW;
                        row_a <= a;
                        row_b <= b;
                        done_was_low <= 1'b0;
                        SL_SEL <= ({{(ROWS/2-1){1'b0}}, 1'b1} << (a >> 1))
                                | ({{(ROWS/2-1){1'b0}}, 1'b1} << (b >> 1));
                        RWL_IN <= {ROWS{1'b0}};
                        valid <= 1'b0;
                        timeout <= 1'b0;
                        busy <= 1'b1;
                    end
                end

                SL_LOW: begin
                    // Release precharge and raise the two RWLs
                    phase <= EVALUATE;
                    count <= {COUNT_BITS{1'b0}};
                    PRE_N <= 1'b1;
                    RWL_IN <= ({{(ROWS-1){1'b0}}, 1'b1} << row_a)
                            | ({{(ROWS-1){1'b0}}, 1'b1} << row_b);
                end

                EVALUATE: begin
                    if (take) begin
                        result_or <= sense_or;
                        result_nor <= sense_nor;
                        result_and <= sense_and;
                        result_nand <= sense_nand;
                        valid <= 1'b1;
                    end
                    if (expire)
                        timeout <= 1'b1;

                    // done_sync lags DONE by two edges, so only from the second edge of EVALUATE
                    // on does it show DONE as it was at the edge that raised the RWLs or later
                    if (!done_sync && count != 0)
                        done_was_low <= 1'b1;
                    count <= count + 1'b1;

                    // End the read, pull the SLs up and apply precharge
                    if (take || expire) begin
                        phase <= RESTORE;
                        RWL_IN <= {ROWS{1'b0}};
                        SL_SEL <= {(ROWS/2){1'b0}};
                        PRE_N <= 1'b0;
                    end
                end

                RESTORE: begin
                    // Raise the idle RWL_IN only once the SLs are back at VDD
                    phase <= IDLE;
                    RWL_IN <= RWL_IDLE;
                    busy <= 1'b0;
                end
            endcase
        end
    end

endmodule
