* startup_ctrl: transmit start-up with every logic pin driven by lasquen_ctrl
.param txlevel = {vdd}
.include benches/macro.inc

* ----------------------------------------------------------------------------
* Tag clock and requests
* ----------------------------------------------------------------------------
* The clock rises through half the supply at 10 ns and every 31.25 ns after.
* Reset is released at 2 ns, so the code and tx reach the pins on the 10 ns
* edge, and en_req rises at 120 ns, so en follows on the 135 ns edge. The bank
* bits that a code turns off lift their switch nodes through a 25 ns time
* constant, and an enable on the same edge as the code doubled t90 at tt. The
* code and both DR requests are set to the table's codes of the run's point.
vclk      clk       0 pulse(0 {vdd} 9.95n 100p 100p 15.525n 31.25n)
vrst      rst_n     0 pwl(0 0 2n 0 2.1n {vdd})
venreq    en_req    0 pwl(0 0 120n 0 120.1n {vdd})
vtxreq    tx_req    0 {txlevel}
vcodereq0 code_req0 0 0
vcodereq1 code_req1 0 0
vcodereq2 code_req2 0 0
vcodereq3 code_req3 0 0
vdrtxreq0 dr_tx_req0 0 0
vdrtxreq1 dr_tx_req1 0 0
vdrtxreq2 dr_tx_req2 0 0
vdrtxreq3 dr_tx_req3 0 0
vdrlireq0 dr_listen_req0 0 0
vdrlireq1 dr_listen_req1 0 0
vdrlireq2 dr_listen_req2 0 0
vdrlireq3 dr_listen_req3 0 0

* ----------------------------------------------------------------------------
* lasquen_ctrl through d_cosim
* ----------------------------------------------------------------------------
* Bridge and logic delays are set to 1 ps, their least, so the pin edges are
* the dac bridges' own 100 ps ramps. d_cosim holds its outputs low through
* the operating point, so the reset levels (code 8, DR 8) reach the pins 1 ps
* into the transient.
.model ctrl_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
.model ctrl     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lasquen_ctrl_cosim.vvp"] delay=1p

abridgein [clk rst_n en_req tx_req code_req3 code_req2 code_req1 code_req0
+ dr_tx_req3 dr_tx_req2 dr_tx_req1 dr_tx_req0 dr_listen_req3 dr_listen_req2 dr_listen_req1 dr_listen_req0]
+ [clk_d rst_n_d en_req_d tx_req_d code_req3_d code_req2_d code_req1_d code_req0_d
+ dr_tx_req3_d dr_tx_req2_d dr_tx_req1_d dr_tx_req0_d
+ dr_listen_req3_d dr_listen_req2_d dr_listen_req1_d dr_listen_req0_d]
+ ctrl_in

actrl [clk_d rst_n_d en_req_d tx_req_d code_req3_d code_req2_d code_req1_d code_req0_d
+ dr_tx_req3_d dr_tx_req2_d dr_tx_req1_d dr_tx_req0_d
+ dr_listen_req3_d dr_listen_req2_d dr_listen_req1_d dr_listen_req0_d]
+ [en_d tx_d code3_d code2_d code1_d code0_d dr3_d dr2_d dr1_d dr0_d ready_d] ctrl

abridgeout [en_d tx_d code3_d code2_d code1_d code0_d dr3_d dr2_d dr1_d dr0_d ready_d]
+ [enp txp c3p c2p c1p c0p dr3p dr2p dr1p dr0p ready] ctrl_out

.control

* ----------------------------------------------------------------------------
* Code and DR requests
* ----------------------------------------------------------------------------
* The bits are kept as variables, because vectors stay behind in this plot
* once the transient makes its own. The transmit DR bits are also the pins'
* expected levels at the end of the run.
let word = $opcode
let bit = word - 2 * floor(word / 2)
set bit0 = $&bit
let bit = floor(word / 2) - 2 * floor(word / 4)
set bit1 = $&bit
let bit = floor(word / 4) - 2 * floor(word / 8)
set bit2 = $&bit
let bit = floor(word / 8)
set bit3 = $&bit
let level = $bit0 * $vs
alter vcodereq0 = $&level
let level = $bit1 * $vs
alter vcodereq1 = $&level
let level = $bit2 * $vs
alter vcodereq2 = $&level
let level = $bit3 * $vs
alter vcodereq3 = $&level

let word = $drtx
let bit = word - 2 * floor(word / 2)
set drbit0 = $&bit
let bit = floor(word / 2) - 2 * floor(word / 4)
set drbit1 = $&bit
let bit = floor(word / 4) - 2 * floor(word / 8)
set drbit2 = $&bit
let bit = floor(word / 8)
set drbit3 = $&bit
let level = $drbit0 * $vs
alter vdrtxreq0 = $&level
let level = $drbit1 * $vs
alter vdrtxreq1 = $&level
let level = $drbit2 * $vs
alter vdrtxreq2 = $&level
let level = $drbit3 * $vs
alter vdrtxreq3 = $&level

let word = $drlisten
let level = (word - 2 * floor(word / 2)) * $vs
alter vdrlireq0 = $&level
let level = (floor(word / 2) - 2 * floor(word / 4)) * $vs
alter vdrlireq1 = $&level
let level = (floor(word / 4) - 2 * floor(word / 8)) * $vs
alter vdrlireq2 = $&level
let level = floor(word / 8) * $vs
alter vdrlireq3 = $&level

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device. xtrtol keeps the 7 of the other start-up benches, so their
* time steps and this bench's compare. Icarus runs once a process, so this
* transient is the deck's only analysis on the circuit that holds the logic.
set xtrtol = 7
save v(tankp) v(tankn) v(outp) v(outn) v(vdd) v(kickdiff) v(en) v(ready)
save v(tx) v(code0) v(code1) v(code2) v(code3) v(dr0) v(dr1) v(dr2) v(dr3)

* kick at the onset of growth
stop when time > 136n when v(kickdiff) > 0.3m
tran $tm 385.003n 0 $tm
let kickat = time[length(time) - 1]
let kickend = kickat + 10p
alter @vkick[pwl] = [ 0 0 $&kickat 0 $&kickend 1 ]
let kickns = 1e9 * kickat
echo "kick_ns = $&kickns"
delete all
resume

* ----------------------------------------------------------------------------
* Pins at the end of the run
* ----------------------------------------------------------------------------
* Every logic pin must sit within a tenth of the supply of the level that the
* requests set, so a code or range that never reached the macro fails the run.
let last = length(time) - 1
let supply = v(vdd)[last]
let margin = 0.1 * supply
let tx_ok = abs(v(tx)[last] - supply) lt margin
let code_ok = abs(v(code0)[last] - $bit0 * supply) lt margin
let code_ok = code_ok * (abs(v(code1)[last] - $bit1 * supply) lt margin)
let code_ok = code_ok * (abs(v(code2)[last] - $bit2 * supply) lt margin)
let code_ok = code_ok * (abs(v(code3)[last] - $bit3 * supply) lt margin)
let dr_ok = abs(v(dr0)[last] - $drbit0 * supply) lt margin
let dr_ok = dr_ok * (abs(v(dr1)[last] - $drbit1 * supply) lt margin)
let dr_ok = dr_ok * (abs(v(dr2)[last] - $drbit2 * supply) lt margin)
let dr_ok = dr_ok * (abs(v(dr3)[last] - $drbit3 * supply) lt margin)
echo "tx_ok = $&tx_ok"
echo "code_ok = $&code_ok"
echo "dr_ok = $&dr_ok"
if tx_ok * code_ok * dr_ok < 0.5
  echo "a logic pin does not carry its request at the end of the run"
  quit 1
end
wrdata startup.txt v(tankp) v(tankn) v(outp) v(outn) v(vdd) v(en) v(ready)
.endc
.end
