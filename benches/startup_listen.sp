* startup_listen: listen start-up from the enable edge at the operating code
.param txlevel = 0
.include benches/startup.inc
.end
