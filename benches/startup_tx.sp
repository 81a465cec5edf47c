* startup_tx: transmit start-up from the enable edge at the operating code
.param txlevel = {vdd}
.include benches/startup.inc
.end
