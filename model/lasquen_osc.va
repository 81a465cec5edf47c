// ============================================================================
// lasquen_osc.va   behavioural model of the oscillator macro
// ============================================================================
// benches/model.py sets every parameter on a model card from block runs at
// the corner being modelled, and names the run beside each value. The
// defaults below are round figures that only let the module compile.

`include "constants.vams"
`include "disciplines.vams"

module lasquen_osc(vdd, vss, en, tx, code0, code1, code2, code3, tankp, tankn, ctap);
    inout vdd, vss, tankp, tankn, ctap;
    input en, tx, code0, code1, code2, code3;
    electrical vdd, vss, en, tx, code0, code1, code2, code3, tankp, tankn, ctap;
    electrical lag;

    // ------------------------------------------------------------------------
    // Transconductor, transmit and listen
    // ------------------------------------------------------------------------
    // All five of a range are fitted together to the differential admittance
    // of lasquen_gm with lasquen_bias and lasquen_buf, sense and outputs tied:
    // .ac at 2.44 GHz and .tran fundamentals at 0.2 to 0.8 V peak. c_load and
    // g_load are the block's own capacitance and loss, buffer input included.
    parameter real gm_tx         = 8m    from (0:inf);
    parameter real tau_tx        = 25p   from [0:inf);
    parameter real imax_tx       = 1.5m  from (0:inf);
    parameter real c_load_tx     = 0.6p  from [0:inf);
    parameter real g_load_tx     = 0.2m  from [0:inf);
    parameter real gm_listen     = 6m    from (0:inf);
    parameter real tau_listen    = 25p   from [0:inf);
    parameter real imax_listen   = 1.0m  from (0:inf);
    parameter real c_load_listen = 0.6p  from [0:inf);
    parameter real g_load_listen = 0.2m  from [0:inf);

    // ------------------------------------------------------------------------
    // Bank with its fixed capacitor, per code (.ac of lasquen_bank, 2.2 to 2.7 GHz)
    // ------------------------------------------------------------------------
    parameter real c_bank_0  = 0.55p from [0:inf);
    parameter real c_bank_1  = 0.59p from [0:inf);
    parameter real c_bank_2  = 0.63p from [0:inf);
    parameter real c_bank_3  = 0.67p from [0:inf);
    parameter real c_bank_4  = 0.71p from [0:inf);
    parameter real c_bank_5  = 0.75p from [0:inf);
    parameter real c_bank_6  = 0.79p from [0:inf);
    parameter real c_bank_7  = 0.83p from [0:inf);
    parameter real c_bank_8  = 0.87p from [0:inf);
    parameter real c_bank_9  = 0.91p from [0:inf);
    parameter real c_bank_10 = 0.95p from [0:inf);
    parameter real c_bank_11 = 0.99p from [0:inf);
    parameter real c_bank_12 = 1.03p from [0:inf);
    parameter real c_bank_13 = 1.07p from [0:inf);
    parameter real c_bank_14 = 1.11p from [0:inf);
    parameter real c_bank_15 = 1.15p from [0:inf);
    parameter real g_bank_0  = 0.1m  from [0:inf);
    parameter real g_bank_1  = 0.1m  from [0:inf);
    parameter real g_bank_2  = 0.1m  from [0:inf);
    parameter real g_bank_3  = 0.1m  from [0:inf);
    parameter real g_bank_4  = 0.1m  from [0:inf);
    parameter real g_bank_5  = 0.1m  from [0:inf);
    parameter real g_bank_6  = 0.1m  from [0:inf);
    parameter real g_bank_7  = 0.1m  from [0:inf);
    parameter real g_bank_8  = 0.1m  from [0:inf);
    parameter real g_bank_9  = 0.1m  from [0:inf);
    parameter real g_bank_10 = 0.1m  from [0:inf);
    parameter real g_bank_11 = 0.1m  from [0:inf);
    parameter real g_bank_12 = 0.1m  from [0:inf);
    parameter real g_bank_13 = 0.1m  from [0:inf);
    parameter real g_bank_14 = 0.1m  from [0:inf);
    parameter real g_bank_15 = 0.1m  from [0:inf);

    // ------------------------------------------------------------------------
    // Centre tap (.dc of a current into lasquen_ctap) and logic inputs
    // ------------------------------------------------------------------------
    parameter real r_ctap      = 2k  from (0:inf);
    parameter real logic_width = 20m from (0:inf);

    real half, e, t, b0, b1, b2, b3, gm, tau, imax, c_load, g_load, c_bank, g_bank, vt;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);
        e  = level(V(en, vss),    half, logic_width);
        t  = level(V(tx, vss),    half, logic_width);
        b0 = level(V(code0, vss), half, logic_width);
        b1 = level(V(code1, vss), half, logic_width);
        b2 = level(V(code2, vss), half, logic_width);
        b3 = level(V(code3, vss), half, logic_width);

        // range
        gm     = t * gm_tx     + (1 - t) * gm_listen;
        tau    = t * tau_tx    + (1 - t) * tau_listen;
        imax   = t * imax_tx   + (1 - t) * imax_listen;
        c_load = t * c_load_tx + (1 - t) * c_load_listen;
        g_load = t * g_load_tx + (1 - t) * g_load_listen;

        // Bank tables are read by multilinear weights of the four bits, which
        // give each table entry exactly at its own code and move smoothly
        // between codes.
        c_bank = (1-b3) * ((1-b2) * ((1-b1) * ((1-b0) * c_bank_0  + b0 * c_bank_1)
                                   +    b1  * ((1-b0) * c_bank_2  + b0 * c_bank_3))
                         +    b2  * ((1-b1) * ((1-b0) * c_bank_4  + b0 * c_bank_5)
                                   +    b1  * ((1-b0) * c_bank_6  + b0 * c_bank_7)))
               +    b3  * ((1-b2) * ((1-b1) * ((1-b0) * c_bank_8  + b0 * c_bank_9)
                                   +    b1  * ((1-b0) * c_bank_10 + b0 * c_bank_11))
                         +    b2  * ((1-b1) * ((1-b0) * c_bank_12 + b0 * c_bank_13)
                                   +    b1  * ((1-b0) * c_bank_14 + b0 * c_bank_15)));
        g_bank = (1-b3) * ((1-b2) * ((1-b1) * ((1-b0) * g_bank_0  + b0 * g_bank_1)
                                   +    b1  * ((1-b0) * g_bank_2  + b0 * g_bank_3))
                         +    b2  * ((1-b1) * ((1-b0) * g_bank_4  + b0 * g_bank_5)
                                   +    b1  * ((1-b0) * g_bank_6  + b0 * g_bank_7)))
               +    b3  * ((1-b2) * ((1-b1) * ((1-b0) * g_bank_8  + b0 * g_bank_9)
                                   +    b1  * ((1-b0) * g_bank_10 + b0 * g_bank_11))
                         +    b2  * ((1-b1) * ((1-b0) * g_bank_12 + b0 * g_bank_13)
                                   +    b1  * ((1-b0) * g_bank_14 + b0 * g_bank_15)));

        // excess phase, first-order lag on the tank voltage
        vt = V(tankp, tankn);
        I(lag) <+ V(lag) - vt;
        I(lag) <+ ddt(tau * V(lag));

        // tank: passive loads and the limiting transconductance
        I(tankp, tankn) <+ (g_load + g_bank) * vt + ddt((c_load + c_bank) * vt);
        I(tankp, tankn) <+ -e * imax * tanh(gm * V(lag) / imax);

        // centre tap at half the supply
        I(ctap, vss) <+ (V(ctap, vss) - half) / r_ctap;
    end
endmodule
