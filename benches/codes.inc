* ============================================================================
* codes.inc   bank and DR pin levels from two code words
* ============================================================================
* A bench sets a code with one alter of vcode or vdrcode. Each pin source
* gives its bit of the word times the supply node, so the levels follow a
* supply ramp. The half added to the word keeps floor() off its edges where
* the solver returns the word a rounding error below the integer.

.param code = 8 drcode = 8

vcode   codeword 0 {code}
vdrcode drword   0 {drcode}

bc0  c0p  0 v = v(vdd) * (floor(v(codeword) + 0.5) - 2 * floor((v(codeword) + 0.5) / 2))
bc1  c1p  0 v = v(vdd) * (floor((v(codeword) + 0.5) / 2) - 2 * floor((v(codeword) + 0.5) / 4))
bc2  c2p  0 v = v(vdd) * (floor((v(codeword) + 0.5) / 4) - 2 * floor((v(codeword) + 0.5) / 8))
bc3  c3p  0 v = v(vdd) * (floor((v(codeword) + 0.5) / 8) - 2 * floor((v(codeword) + 0.5) / 16))
bdr0 dr0p 0 v = v(vdd) * (floor(v(drword) + 0.5) - 2 * floor((v(drword) + 0.5) / 2))
bdr1 dr1p 0 v = v(vdd) * (floor((v(drword) + 0.5) / 2) - 2 * floor((v(drword) + 0.5) / 4))
bdr2 dr2p 0 v = v(vdd) * (floor((v(drword) + 0.5) / 4) - 2 * floor((v(drword) + 0.5) / 8))
bdr3 dr3p 0 v = v(vdd) * (floor((v(drword) + 0.5) / 8) - 2 * floor((v(drword) + 0.5) / 16))
