// sinc2 decimator testbench
`timescale 1ns / 1ps

module sinc2_tb;

    localparam realtime HALF_PERIOD = 1000.0;
    localparam realtime BS_DELAY = 20.0;
    localparam int IDLE_CLOCKS = 8;
    localparam int MAX_CLOCKS = 40000;
    localparam int MAX_CODES = 64;

    logic        CLK = 1'b0;
    logic        EN = 1'b0;
    logic        BS = 1'b0;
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
    realtime     en_phase = 0.0;
    string       bits_file;
    string       expected_file;

    sinc2 dut (.CLK(CLK), .EN(EN), .BS(BS), .CODE(CODE), .READY(READY));

    `include "stimulus.svh"

    // Read the stimulus and the reference codes, then raise EN
    initial begin
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("expected=%s", expected_file)
                || !$value$plusargs("en_phase=%f", en_phase)) begin
            $display("error: +bits, +expected and +en_phase are required");
            $finish;
        end

        read_stimulus();

        // Raise EN at its phase from a CLK rising edge
        #(2.0 * HALF_PERIOD * IDLE_CLOCKS + HALF_PERIOD + en_phase);
        EN = 1'b1;
        $display("EN rises at %0.3f ns", $realtime);
    end

    // Run CLK at 500 kHz, rising at odd microseconds
    always begin
        #HALF_PERIOD CLK = 1'b1;
        #HALF_PERIOD CLK = 1'b0;
    end

    // Number the clocks from EN and launch each bit after its edge
    // Before EN rises, BS toggles every clock.
    always @(posedge CLK) begin
        if (EN) begin
            clock = clock + 1;
            BS <= #BS_DELAY bits[clock];
        end else begin
            BS <= #BS_DELAY ~BS;
        end
    end

    // Check READY and CODE in the middle of each clock
    always @(negedge CLK) begin
        if (clock > 0) begin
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

            if (clock >= clocks) begin
                if (next_code != expected_count) begin
                    $display("%0d of %0d codes reached", next_code, expected_count);
                    failures = failures + expected_count - next_code;
                end
                $display("codes_checked = %0d", checked);
                $display("failures = %0d", failures);
                $finish;
            end
        end
    end

endmodule
