// ============================================================================
// lasquen_ctrl_reset_tb.sv   reset test, values and unknown outputs
// ============================================================================

`timescale 1ns / 1ps

module lasquen_ctrl_reset_tb;

    localparam real CLOCK_NS     = 31.25;
    localparam int  RESET_CLOCKS = 4;
    localparam int  RUN_CLOCKS   = 10;
    localparam int  AGAIN_CLOCKS = 2;

    // en, tx, code, dr, ready in reset: power-down, listen, code 8, trim 8
    localparam logic [10:0] RESET_WORD = {1'b0, 1'b0, 4'd8, 4'd8, 1'b0};
    localparam logic [3:0]  RESET_DR   = 4'd8;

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

    logic held_tx;
    int   checks  = 0;
    int   unknown = 0;
    int   wrong   = 0;

    lasquen_ctrl dut (
        .clk, .rst_n, .en_req, .tx_req, .code_req, .dr_tx_req, .dr_listen_req,
        .en, .tx, .code, .dr, .ready
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic int unknown_bits(input logic [10:0] outputs);
        int count = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic int wrong_bits(input logic [10:0] outputs, input logic [10:0] want);
        int count = 0;
        foreach (outputs[bit_index])
            if ((outputs[bit_index] === 1'b0 || outputs[bit_index] === 1'b1)
                    && outputs[bit_index] !== want[bit_index])
                count++;
        return count;
    endfunction

    task automatic check_run(input int index);
        int count;
        count = unknown_bits({en, tx, code, dr, ready});
        $display("reset_check run %0d unknown %0d", index, count);
        checks++;
        unknown += count;
    endtask

    // In reset, dr is read once more with tx forced high, so the transmit trim
    // is seen on the pins too. The forced register is given back its own
    // value, and the next clock edge in reset writes it again.
    task automatic check_reset(input string phase, input int index);
        logic [10:0] outputs;
        int          count_unknown;
        int          count_wrong;
        outputs       = {en, tx, code, dr, ready};
        count_unknown = unknown_bits(outputs);
        count_wrong   = wrong_bits(outputs, RESET_WORD);

        held_tx = dut.tx;
        force dut.tx = 1'b1;
        #0.01;
        count_unknown += unknown_bits({7'b0, dr});
        count_wrong   += wrong_bits({7'b0, dr}, {7'b0, RESET_DR});
        force dut.tx = held_tx;
        release dut.tx;

        $display("reset_check %s %0d unknown %0d wrong %0d", phase, index, count_unknown,
                 count_wrong);
        checks++;
        unknown += count_unknown;
        wrong   += count_wrong;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // rst_n starts unknown and falls before the first clock edge, so the
    // first check sees the asynchronous reset alone. Every later check is at
    // a falling clock edge, away from the registers' edge. The second reset
    // falls a quarter period after a rising edge, with every output away from
    // its reset value, and is checked before the next edge.
    initial begin
        rst_n         = 1'bx;
        en_req        = 1'bx;
        tx_req        = 1'bx;
        code_req      = 4'bx;
        dr_tx_req     = 4'bx;
        dr_listen_req = 4'bx;

        #2 rst_n = 1'b0;
        #2 check_reset("reset", 0);
        for (int index = 1; index <= RESET_CLOCKS; index++) begin
            @(negedge clk);
            check_reset("reset", index);
        end

        rst_n         = 1'b1;
        en_req        = 1'b1;
        tx_req        = 1'b0;
        code_req      = 4'd5;
        dr_tx_req     = 4'd11;
        dr_listen_req = 4'd3;
        for (int index = 0; index < RUN_CLOCKS; index++) begin
            @(negedge clk);
            check_run(index);
            if (index == 5)
                tx_req = 1'b1;
        end

        @(posedge clk);
        #(CLOCK_NS / 4) rst_n = 1'b0;
        #1 check_reset("again", 0);
        for (int index = 1; index <= AGAIN_CLOCKS; index++) begin
            @(negedge clk);
            check_reset("again", index);
        end

        $display("reset_done checks %0d unknown %0d wrong %0d", checks, unknown, wrong);
        $finish(0);
    end

endmodule
