Logic bench lost its d_cosim image in a mixed-case path
=======================================================

benches/logic.py wrote the absolute path of the d_cosim image into the
deck it builds. ngspice folds the deck to lower case, strings in a .model
line included, so from a checkout whose path held capitals the folded name
no longer named the file. Icarus reported "Unable to open input file", the
logic outputs never moved and the bench stopped with "en never rises".
benches/startup_ctrl.sp names its image through $ROOT and was not
affected.

The image is now compiled into the folder where the deck runs, and the
deck names it by its lower-case file name alone. tests/test_logic_cosim.py
compiles the image into a temporary folder named with capitals, runs the
bench's requests, bridges and d_cosim there, and checks that en and ready
rise on their edges. A second test writes the absolute path into the same
deck and expects Icarus to report the folded name. The full logic bench
then ran from /tmp/Scratch/ReadyEarly, with the planted ready fault, and
reached its checks.
