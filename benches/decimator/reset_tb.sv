// sinc2 decimator reset testbench
`timescale 1ns / 1ps

module reset_tb;

    localparam realtime HALF_PERIOD = 1000.0;
    localparam realtime BS_DELAY = 20.0;
    localparam int MAX_CLOCKS = 40000;
    localparam int MAX_CODES = 64;
    localparam int UNKNOWN_CLOCKS = 63;

    logic        CLK = 1'b0;
    logic        EN = 1'bx;
    logic        BS = 1'bx;
    logic [22:0] CODE;
    logic        READY;

    logic        bits [1:MAX_CLOCKS];
    int          expected_clock [0:MAX_CODES-1];
    int          expected_code [0:MAX_CODES-1];
    int          expected_count = 0;
    int          clocks = 0;
    int          clock = 0;
    int          next_code = 0;
    int          checked = 0;
    int          failures = 0;
    int          unknown = 0;
    bit          watching = 1'b0;
    bit          running = 1'b0;
    string       bits_file;
    string       expected_file;

    sinc2 dut (.CLK(CLK), .EN(EN), .BS(BS), .CODE(CODE), .READY(READY));

    `include "stimulus.svh"

    // Read the stimulus and the reference codes
    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("expected=%s", expected_file)) begin
            $display("error: +bits and +expected are required");
            $finish;
        end

        read_stimulus();
    end

    // Run CLK at 500 kHz, rising at odd microseconds
    always begin
        #HALF_PERIOD CLK = 1'b1;
        #HALF_PERIOD CLK = 1'b0;
    end

    // Count unknown output bits once EN has first been low
    task automatic count_unknown();
        int bit_index;
        if (watching) begin
            for (bit_index = 0; bit_index < 23; bit_index++)
                if ($isunknown(CODE[bit_index]))
                    unknown = unknown + 1;
            if ($isunknown(READY))
                unknown = unknown + 1;
        end
    endtask

    always @(CODE or READY)
        #0.001 count_unknown();

    always @(CLK)
        #0.002 count_unknown();

    // Number the clocks from EN and launch each bit after its edge
    // BS stays unknown while EN is low and through clock 63, which the filter must ignore.
    always @(posedge CLK) begin
        if (EN === 1'b1) begin
            clock = clock + 1;
            BS <= #BS_DELAY (clock > UNKNOWN_CLOCKS) ? bits[clock] : 1'bx;
        end else begin
            clock = 0;
            BS <= #BS_DELAY 1'bx;
        end
    end

    // Check READY and CODE in the middle of each clock of a run
    always @(negedge CLK) begin
        if (running && clock > 0) begin
            if (next_code < expected_count && clock == expected_clock[next_code]) begin
                if (READY !== 1'b1) begin
                    $display("clock %0d: READY is %b, a code was due", clock, READY);
                    failures = failures + 1;
                end else if (CODE !== 23'(expected_code[next_code])) begin
                    $display("clock %0d: CODE %0d, reference %0d", clock, CODE, expected_code[next_code]);
                    failures = failures + 1;
                end
                checked = checked + 1;
                next_code = next_code + 1;
            end else if (READY !== 1'b0) begin
                $display("clock %0d: READY is %b, no code was due", clock, READY);
                failures = failures + 1;
            end
        end
    end

    // Run one enable period to the end of the stimulus, then drop EN
    task automatic run_enabled(input realtime phase);
        @(posedge CLK);
        #(phase);
        EN = 1'b1;
        next_code = 0;
        running = 1'b1;
        wait (clock == clocks);
        @(negedge CLK);
        #1.0;
        running = 1'b0;
        EN = 1'b0;
        if (next_code != expected_count) begin
            $display("%0d of %0d codes reached", next_code, expected_count);
            failures = failures + expected_count - next_code;
        end
    endtask

    // Power up unknown, reset, run, cut the run short, run again
    initial begin
        #150.0;
        EN = 1'b0;
        #0.001 watching = 1'b1;
        repeat (3) @(posedge CLK);

        $display("run from power-up, EN rising 300 ns after CLK");
        run_enabled(300.0);

        $display("EN high from 1 ps before CLK rises, low in the middle of a window");
        repeat (3) @(posedge CLK);
        run_enabled_partial();

        $display("run after EN fell and rose again, EN rising 1 ps after CLK falls");
        run_enabled(1000.001);

        $display("codes_checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

    // Enable for part of a window, then drop EN while CLK is high
    task automatic run_enabled_partial();
        #(1999.999);
        EN = 1'b1;
        wait (clock == 6200);
        #(700.0);
        EN = 1'b0;
        repeat (5) @(posedge CLK);
        if (READY !== 1'b0 || CODE !== '0) begin
            $display("EN low: READY %b, CODE %0d", READY, CODE);
            failures = failures + 1;
        end
    endtask

endmodule
