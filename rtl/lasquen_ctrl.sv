// ============================================================================
// lasquen_ctrl.sv   oscillator control on the tag clock
// ============================================================================

module lasquen_ctrl #(
    parameter int READY_CLOCKS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic       tx_req,
    input  logic [3:0] code_req,
    input  logic [3:0] dr_tx_req,
    input  logic [3:0] dr_listen_req,
    output logic       en,
    output logic       tx,
    output logic [3:0] code,
    output logic [3:0] dr,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(READY_CLOCKS);

    logic [3:0]            dr_tx;
    logic [3:0]            dr_listen;
    logic [COUNT_BITS-1:0] count;
    logic                  restart;

    // The count restarts on the edge that raises en or changes tx or code,
    // and ready follows on the READY_CLOCKS-th edge after the last of them.
    assign restart = !en_req || !en || (tx_req != tx) || (code_req != code);

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            tx        <= 1'b0;
            code      <= 4'd8;
            dr_tx     <= 4'd8;
            dr_listen <= 4'd8;
        end else begin
            en        <= en_req;
            tx        <= tx_req;
            code      <= code_req;
            dr_tx     <= dr_tx_req;
            dr_listen <= dr_listen_req;
        end
    end

    // Both trims come from flip-flops clocked with tx, so the trim of the new
    // range reaches the pins on the same edge as tx.
    assign dr = tx ? dr_tx : dr_listen;

    // ------------------------------------------------------------------------
    // Ready
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (restart) begin
            count <= '0;
            ready <= 1'b0;
        end else if (count != COUNT_BITS'(READY_CLOCKS - 1)) begin
            count <= count + 1'b1;
        end else begin
            ready <= 1'b1;
        end
    end

endmodule
