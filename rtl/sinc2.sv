// sinc2 decimator

module sinc2 #(
    parameter int DECIMATION = 2500,
    parameter int WIDTH = 23,
    parameter int START_CLOCK = 64
) (
    input  logic             CLK,
    input  logic             EN,
    input  logic             BS,
    output logic [WIDTH-1:0] CODE,
    output logic             READY
);

    localparam int PHASE_WIDTH = $clog2(DECIMATION);
    localparam int HOLD_WIDTH = $clog2(START_CLOCK);

    logic                   sync1;
    logic                   sync2;
    logic [HOLD_WIDTH-1:0]  hold;
    logic                   run;
    logic [PHASE_WIDTH-1:0] phase;
    logic                   primed;
    logic [WIDTH-1:0]       integrator1;
    logic [WIDTH-1:0]       integrator2;
    logic [WIDTH-1:0]       comb1_delay;
    logic [WIDTH-1:0]       comb2_delay;
    logic [WIDTH-1:0]       comb1;
    logic [WIDTH-1:0]       comb2;
    logic                   decimate;

    // Synchronise EN as clkgen does
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // Hold the filter clear until clock START_CLOCK
    // Clock 1 is the first CLK rising edge after EN rises, and bit n is the BS
    // value launched by clock n. sync2 is first high after clock 2, so run rises
    // with clock 64, between the samples of bits 63 and 64. The first READY then
    // comes with clock 5064, and its CODE is the sinc2 sum of bits 64 to 5063,
    // whose oldest bit has weight zero, so the taps 1, 2, ..., 2500, ..., 2, 1
    // fall on bits 65 to 5063. Later codes follow every 2500 clocks.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            hold <= '0;
            run  <= 1'b0;
        end else if (sync2 && !run) begin
            hold <= hold + 1'b1;
            run  <= (hold == HOLD_WIDTH'(START_CLOCK - 3));
        end
    end

    // Integrate BS on CLK falling
    // integrator2 adds the updated integrator1, so both hold bit n after its sample.
    always_ff @(negedge CLK or negedge EN) begin
        if (!EN) begin
            integrator1 <= '0;
            integrator2 <= '0;
        end else if (run) begin
            integrator1 <= integrator1 + WIDTH'(BS);
            integrator2 <= integrator2 + integrator1 + WIDTH'(BS);
        end
    end

    // Count the decimation phase
    assign decimate = run && (phase == PHASE_WIDTH'(DECIMATION - 1));

    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)
            phase <= '0;
        else if (decimate)
            phase <= '0;
        else if (run)
            phase <= phase + 1'b1;
    end

    // Differentiate at CLK / DECIMATION
    // The sums wrap modulo 2^WIDTH, which leaves the difference exact because
    // a full window of ones gives DECIMATION^2, below 2^WIDTH.
    assign comb1 = integrator2 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;

    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            primed      <= 1'b0;
        end else if (decimate) begin
            comb1_delay <= integrator2;
            comb2_delay <= comb1;
            primed      <= 1'b1;
        end
    end

    // Present a code after the first full window
    // The first decimation holds only half a window, so it is not presented.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            CODE  <= '0;
            READY <= 1'b0;
        end else begin
            READY <= decimate && primed;
            if (decimate && primed)
                CODE <= comb2;
        end
    end

endmodule
