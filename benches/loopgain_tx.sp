* loopgain_tx: opened-loop gain at the operating code, transmit
.param txlevel = {vdd}
.include benches/loopgain.inc
.end
