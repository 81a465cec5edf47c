// ============================================================================
// lasquen_ctrl_cosim.sv   lasquen_ctrl with vector ports for d_cosim
// ============================================================================

module lasquen_ctrl_cosim (
    input  logic [15:0] requests,
    output logic [10:0] controls
);

    // d_cosim maps its first node to a vector's most significant bit, so the
    // bench lists the nodes from requests[15] (clk) down to controls[0] (ready).
    lasquen_ctrl ctrl (
        .clk           (requests[15]),
        .rst_n         (requests[14]),
        .en_req        (requests[13]),
        .tx_req        (requests[12]),
        .code_req      (requests[11:8]),
        .dr_tx_req     (requests[7:4]),
        .dr_listen_req (requests[3:0]),
        .en            (controls[10]),
        .tx            (controls[9]),
        .code          (controls[8:5]),
        .dr            (controls[4:1]),
        .ready         (controls[0])
    );

endmodule
