Bank guard rails shorted to the switches
========================================

The first extraction of lasquen_bank (a draft of layout/lasquen_bank.py that
was never committed) found 16 nets against 24 in the schematic. Every
switch gate and every inn node was on vss.

The vertical metal1 rails that tie the switch guard rings to the substrate ring
took their width from the bounding box of the switch cell's metal1 left of
x = -2 um. That box also held the outermost source strip, so each rail was
drawn 0.8 um wide and covered the strip and the end of the gate strap.

The rails now take only the guard ring's own metal1 (the shapes that end left
of -2.25 um). `signoff extract signoff/lasquen_bank.toml lasquen_bank` then
matched.
