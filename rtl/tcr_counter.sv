// ----------------------------------------------------------------------------
// tcr_counter.sv  reciprocal counter for the two oscillators
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tcr_counter #(
    parameter int PERIODS = 128,
    parameter int DISCARD = 2,
    parameter int WIDTH   = 14
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             test,
    input  logic             osc_s,
    input  logic             osc_r,
    output logic [WIDTH-1:0] count_s,
    output logic [WIDTH-1:0] count_r,
    output logic             done,
    output logic             overflow,
    output logic             step,
    output logic             tsel,
    output logic             tstep,
    output logic             en
);

    localparam int EDGES      = DISCARD + PERIODS;
    localparam int EDGE_WIDTH = $clog2(EDGES + 1);

    // ------------------------------------------------------------------------
    // Conversion control
    // ------------------------------------------------------------------------
    // A conversion runs from start to the later of the two windows. The
    // watchdog ends it when an oscillator stops, so done always follows start.
    logic             finished_s, finished_r;
    logic             saturated_s, saturated_r;
    logic [WIDTH:0]   watchdog;
    logic             timeout;
    logic             step_next;

    assign timeout = &watchdog;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            step      <= 1'b0;
            tsel      <= 1'b0;
            tstep     <= 1'b0;
            step_next <= 1'b0;
            watchdog  <= '0;
        end else if (start && !en) begin
            en        <= 1'b1;
            done      <= 1'b0;
            overflow  <= 1'b0;
            tsel      <= test;
            tstep     <= test && step_next;
            step      <= 1'b0;
            step_next <= test && !step_next;
            watchdog  <= '0;
        end else if (en) begin
            watchdog <= timeout ? watchdog : watchdog + 1'b1;
            if ((finished_s && finished_r) || timeout) begin
                en       <= 1'b0;
                done     <= 1'b1;
                overflow <= saturated_s || saturated_r || timeout;
                step     <= tstep;
            end
        end
    end

    // ------------------------------------------------------------------------
    // One window per oscillator
    // ------------------------------------------------------------------------
    tcr_window #(.EDGES(EDGES), .DISCARD(DISCARD), .WIDTH(WIDTH), .EDGE_WIDTH(EDGE_WIDTH)) window_s (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .timeout   (timeout),
        .osc       (osc_s),
        .count     (count_s),
        .finished  (finished_s),
        .saturated (saturated_s)
    );

    tcr_window #(.EDGES(EDGES), .DISCARD(DISCARD), .WIDTH(WIDTH), .EDGE_WIDTH(EDGE_WIDTH)) window_r (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .timeout   (timeout),
        .osc       (osc_r),
        .count     (count_r),
        .finished  (finished_r),
        .saturated (saturated_r)
    );

endmodule

// ----------------------------------------------------------------------------
// Synchronizer, edge counter and clock count of one oscillator
// ----------------------------------------------------------------------------
module tcr_window #(
    parameter int EDGES      = 130,
    parameter int DISCARD    = 2,
    parameter int WIDTH      = 14,
    parameter int EDGE_WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,
    input  logic             timeout,
    input  logic             osc,
    output logic [WIDTH-1:0] count,
    output logic             finished,
    output logic             saturated
);

    localparam logic [WIDTH-1:0] FULL = '1;

    logic [2:0]            sync;
    logic                  rise;
    logic [EDGE_WIDTH-1:0] edges;
    logic                  counting;

    // osc is asynchronous to clk: two flops, then the edge flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= '0;
        else        sync <= {sync[1:0], osc};
    end

    assign rise = sync[1] && !sync[2];

    // Rising edge DISCARD + 1 opens the window and edge DISCARD + PERIODS + 1
    // closes it. Both ends see the same synchronizer delay, so the count is
    // the window's length in clock cycles, rounded either way.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges     <= '0;
            counting  <= 1'b0;
            finished  <= 1'b0;
            saturated <= 1'b0;
            count     <= '0;
        end else if (!en) begin
            edges    <= '0;
            counting <= 1'b0;
            finished <= 1'b0;
        end else if (!finished) begin
            if (rise) edges <= edges + 1'b1;

            if (rise && edges == EDGE_WIDTH'(DISCARD)) begin
                counting  <= 1'b1;
                saturated <= 1'b0;
                count     <= '0;
            end else if (counting) begin
                if (count != FULL)     count     <= count + 1'b1;
                if (count >= FULL - 1) saturated <= 1'b1;
                if (rise && edges == EDGE_WIDTH'(EDGES)) begin
                    counting <= 1'b0;
                    finished <= 1'b1;
                end
            end

            // A window still open at the watchdog is saturated too, because
            // one that opened late need not have reached FULL by then
            if (timeout) begin
                count     <= FULL;
                saturated <= 1'b1;
            end
        end
    end

endmodule
