* ============================================================================
* macro.inc   macro, coil, loads, kick and table codes
* ============================================================================
* The including deck drives the logic pins of benches/pins.inc and sets the
* table's codes on them. The coil's centre tap returns through vct so
* that its current can be read.

.include spice/lasquen.spice
.include spice/lasquen_coil.spice
.include benches/pins.inc
.include benches/table.inc

.param kick = 1m
.param fine = 0
.csparam fine = {fine}

xdut  vdd 0 iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3 tankp tankn ctap outp outn lasquen
xcoil coilp coiln ctcoil lasquen_coil
vct   ctcoil ctap 0
cop   outp 0 50f
con   outn 0 50f

* ----------------------------------------------------------------------------
* Start-up imbalance
* ----------------------------------------------------------------------------
* Two series sources in the coil path, kick/2 at each end, step the tank's
* differential by kick (1 mV) once the loop's gain is established. That is
* during the settle pulse, at a time that moves with the corner, so the
* including bench finds it from the tank: it stops the transient where the
* differential first passes 0.3 mV, at least 1 ns after an enable edge, and
* moves the step of vkick there. 0.3 mV lies above the enable edge's own
* residue (at most 0.15 mV), so only a tank that has begun to grow reaches
* it. Split in two halves, the step leaves the tank common mode alone. A
* held offset would not serve: the coil shorts one on the tank, and the
* settle pulse shorts one at the pair gates. The benches of steady
* oscillation (band, pushing, trim, noise) apply no kick and start from the
* residue.
vkick  kickgate 0 pwl(0 0 1 0)
bkickp tankp coilp v = {kick / 2} * v(kickgate)
bkickn coiln tankn v = {kick / 2} * v(kickgate)
bkdiff kickdiff 0 v = v(tankp) - v(tankn)

.options vntol=1e-9 abstol=1e-12

.control

* ----------------------------------------------------------------------------
* Opened loop
* ----------------------------------------------------------------------------
* A deck that sets $openloop_bench before this block gets that file's runs on
* the opened loop at the table's codes. The loop is a second circuit, built
* from this run's own model, corner and parameter lines. The deck's own
* circuit is removed meanwhile and loaded again from a copy of run.sp,
* because each loaded circuit holds its own copy of the kit's models and the
* two together peaked at 563 MB.
if $?openloop_bench
  shell sed -n -f $ROOT/benches/header.sed run.sp
  shell sed -n -f $ROOT/benches/circuit.sed run.sp
  echo "* opened loop" > openloop.cir
  echo ".include header.cir" >> openloop.cir
  echo ".include benches/openloop.inc" >> openloop.cir
  echo ".include $openloop_bench" >> openloop.cir
  echo ".end" >> openloop.cir
* setcs keeps the path's case, which set would fold to lower case
  setcs sourcepath = ( $ROOT )
  remcirc
  source openloop.cir
  remcirc
  source circuit.cir
end

* ----------------------------------------------------------------------------
* Time step
* ----------------------------------------------------------------------------
* fine = 1 halves the step and divides reltol by 10, to show that t90 does
* not depend on the solver. The benches that measure frequency (band,
* pushing, noise) take the finer tmf, because an 8 ps step lowers the
* frequency by about 2.4 MHz. Every run stops a fraction of a step off the
* step grid, because a stop that the fixed steps reach only through rounding
* leaves a last step too short to converge.
set tm = 8p
set tmf = 4p
if fine > 0.5
  set tm = 4p
  set tmf = 2p
  option reltol = 1e-4
end
.endc
