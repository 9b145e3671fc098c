// ----------------------------------------------------------------------------
// reset_tb.sv  unknown counter outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS = 2 * 14 + 6;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic test  = 1'b0;

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Two counters, oscillator inputs low and left unknown
    // ------------------------------------------------------------------------
    logic [OUTPUTS-1:0] known_outputs, unknown_outputs;

    tcr_counter known (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test     (test),
        .osc_s    (1'b0),
        .osc_r    (1'b0),
        .count_s  (known_outputs[13:0]),
        .count_r  (known_outputs[27:14]),
        .done     (known_outputs[28]),
        .overflow (known_outputs[29]),
        .step     (known_outputs[30]),
        .tsel     (known_outputs[31]),
        .tstep    (known_outputs[32]),
        .en       (known_outputs[33])
    );

    tcr_counter unknown (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .test     (test),
        .osc_s    (1'bx),
        .osc_r    (1'bx),
        .count_s  (unknown_outputs[13:0]),
        .count_r  (unknown_outputs[27:14]),
        .done     (unknown_outputs[28]),
        .overflow (unknown_outputs[29]),
        .step     (unknown_outputs[30]),
        .tsel     (unknown_outputs[31]),
        .tstep    (unknown_outputs[32]),
        .en       (unknown_outputs[33])
    );

    // ------------------------------------------------------------------------
    // Checkpoints
    // ------------------------------------------------------------------------
    function automatic int unknown_bits(input logic [OUTPUTS-1:0] value);
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic checkpoint(input string name);
        $display("checkpoint %s_osc_low unknown %0d", name, unknown_bits(known_outputs));
        $display("checkpoint %s_osc_unknown unknown %0d", name, unknown_bits(unknown_outputs));
        if (unknown_bits(known_outputs) > 0)   $display("UNKNOWN %s_osc_low %b", name, known_outputs);
        if (unknown_bits(unknown_outputs) > 0) $display("UNKNOWN %s_osc_unknown %b", name, unknown_outputs);
    endtask

    // The reset is asserted 2 ns after a rising clock edge and checked 1 ns
    // later, so only the asynchronous path can have cleared the outputs
    initial begin
        repeat (4) @(posedge clk);
        $display("before reset unknown %0d", unknown_bits(known_outputs) + unknown_bits(unknown_outputs));

        #2 rst_n = 1'b0;
        #1 checkpoint("asserted");

        repeat (4) @(posedge clk);
        #1 checkpoint("held");

        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1 checkpoint("released");

        $finish;
    end

endmodule
