* gm_loopgain_listen: opened-loop gain at the operating code, listen, other blocks from their schematics
.param txlevel = 0
.include spice/lasquen_bias.spice
.include spice/lasquen_bank.spice
.include spice/lasquen_ctap.spice
.include spice/lasquen_buf.spice
.include benches/loopgain.inc
.end
