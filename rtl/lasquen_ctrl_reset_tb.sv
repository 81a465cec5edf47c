// ============================================================================
// lasquen_ctrl_reset_tb.sv   reset test, no unknown output
// ============================================================================

`timescale 1ns / 1ps

module lasquen_ctrl_reset_tb;

    localparam real CLOCK_NS     = 31.25;
    localparam int  RESET_CLOCKS = 4;
    localparam int  RUN_CLOCKS   = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en_req;
    logic       tx_req;
    logic [3:0] code_req;
    logic [3:0] dr_tx_req;
    logic [3:0] dr_listen_req;
    logic       en;
    logic       tx;
    logic [3:0] code;
    logic [3:0] dr;
    logic       ready;

    int checks  = 0;
    int unknown = 0;

    lasquen_ctrl dut (
        .clk, .rst_n, .en_req, .tx_req, .code_req, .dr_tx_req, .dr_listen_req,
        .en, .tx, .code, .dr, .ready
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    task automatic check(input string phase, input int index);
        logic [10:0] outputs;
        int          count;
        outputs = {en, tx, code, dr, ready};
        count   = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        $display("reset_check %s %0d unknown %0d", phase, index, count);
        checks++;
        unknown += count;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // rst_n starts unknown and falls before the first clock edge, so the
    // first check sees the asynchronous reset alone. Every later check is at
    // a falling clock edge, away from the registers' edge.
    initial begin
        rst_n         = 1'bx;
        en_req        = 1'bx;
        tx_req        = 1'bx;
        code_req      = 4'bx;
        dr_tx_req     = 4'bx;
        dr_listen_req = 4'bx;

        #2 rst_n = 1'b0;
        #2 check("reset", 0);
        for (int index = 1; index <= RESET_CLOCKS; index++) begin
            @(negedge clk);
            check("reset", index);
        end

        rst_n         = 1'b1;
        en_req        = 1'b1;
        tx_req        = 1'b0;
        code_req      = 4'd5;
        dr_tx_req     = 4'd11;
        dr_listen_req = 4'd3;
        for (int index = 0; index < RUN_CLOCKS; index++) begin
            @(negedge clk);
            check("run", index);
            if (index == 5)
                tx_req = 1'b1;
        end

        $display("reset_done checks %0d unknown %0d", checks, unknown);
        $finish(0);
    end

endmodule
