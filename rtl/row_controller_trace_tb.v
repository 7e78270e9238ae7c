// Row controller trace testbench

`timescale 1ps / 1ps

module row_controller_trace_tb;

    reg         clk;
    reg         rst_n;
    reg         start;
    reg  [3:0]  a;
    reg  [3:0]  b;
    reg         done;
    reg  [15:0] sense_or;
    reg  [15:0] sense_nor;
    reg  [15:0] sense_and;
    reg  [15:0] sense_nand;
    wire        PRE_N;
    wire [7:0]  SL_SEL;
    wire [15:0] RWL_IN;
    wire [15:0] result_or;
    wire [15:0] result_nor;
    wire [15:0] result_and;
    wire [15:0] result_nand;
    wire        valid;
    wire        busy;
    wire        timeout;

    row_controller dut (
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

    // Clock, inputs, CYCLES, PERIOD_PS and SAMPLE_PS from rtl/stimulus.tcl
    `include "trace_events.vh"

    // Sample each cycle
    // $fstrobe writes at the end of the time step, so a change at the
    // sample time is taken, as the VCD reader takes it. The loop waits 1 ps
    // before the next count, because $fstrobe reads cycle late as well.
    integer file;
    integer cycle;
    reg [8*256-1:0] path;
    initial begin
        if (!$value$plusargs("trace=%s", path)) begin
            $display("row_controller_trace_tb: no +trace=FILE given");
            $finish;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("row_controller_trace_tb: cannot write %0s", path);
            $finish;
        end
        $fwrite(file, "# cycle PRE_N SL_SEL RWL_IN valid\n");
        for (cycle = 1; cycle <= CYCLES; cycle = cycle + 1) begin
            #(cycle * PERIOD_PS + SAMPLE_PS - $time);
            $fstrobe(file, "%0d %b %b %b %b", cycle, PRE_N, SL_SEL, RWL_IN, valid);
            #1;
        end
        $fclose(file);
        $display("row_controller_trace_tb: wrote %0d cycles", CYCLES);
        $finish;
    end

endmodule
