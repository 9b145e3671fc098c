// ----------------------------------------------------------------------------
// counter_cosim.sv  counter with its bench clock and start, for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter_cosim #(
    parameter int  PERIODS     = 128,
    parameter real CLOCK_HALF  = 5.0,
    parameter real RESET_END   = 1.0,
    parameter real START_END   = 21.0
) (
    input  logic [1:0]  osc,
    output logic [31:0] pins
);

    logic        clk, rst_n, start;
    logic [13:0] count_s, count_r;
    logic        done, overflow, step, tsel, tstep, en;
    logic        ready;

    // ------------------------------------------------------------------------
    // Bench clock, reset and start
    // ------------------------------------------------------------------------
    // The 100 MHz clock stays inside Icarus, so ngspice takes no time point
    // for its edges. Start is a pulse over two clock edges, because a start
    // still high at done would begin a second conversion at once.
    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        #(RESET_END) rst_n = 1'b1;
        start = 1'b1;
        #(START_END - RESET_END) start = 1'b0;
    end

    always #(CLOCK_HALF) clk = ~clk;

    // ------------------------------------------------------------------------
    // Period count check
    // ------------------------------------------------------------------------
    // The deck names its period count as +periods=N in sim_args. A build
    // of another count stops here with an error, which voids the run.
    int asked;

    initial begin
        if (!$value$plusargs("periods=%d", asked) || asked != PERIODS) begin
            $display("Error: counter_cosim was built for %0d periods, and the deck asks for +periods=N with N = %0d",
                     PERIODS, asked);
            $finish;
        end
    end

    // ------------------------------------------------------------------------
    // Counter under test
    // ------------------------------------------------------------------------
    tcr_counter #(.PERIODS(PERIODS), .DISCARD(2), .WIDTH(14)) counter (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test     (1'b0),
        .osc_s    (osc[1]),
        .osc_r    (osc[0]),
        .count_s  (count_s),
        .count_r  (count_r),
        .done     (done),
        .overflow (overflow),
        .step     (step),
        .tsel     (tsel),
        .tstep    (tstep),
        .en       (en)
    );

    // ------------------------------------------------------------------------
    // Outputs to ngspice
    // ------------------------------------------------------------------------
    // The words are held at zero until a clean done, so they change once and
    // cost ngspice one time point rather than one a clock cycle. ready folds
    // overflow in, because the 32-bit port has no room for a separate bit.
    assign ready = done && !overflow;
    assign pins  = {en, tsel, tstep, ready, ready ? count_s : 14'd0, ready ? count_r : 14'd0};

endmodule
