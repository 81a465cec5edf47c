* loopgain_listen: opened-loop gain at the operating code, listen
.param txlevel = 0
.include benches/loopgain.inc
.end
