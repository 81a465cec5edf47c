* opcode: operating code from the running transmit frequency
.param vdd=1.8
.end
