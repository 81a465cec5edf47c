# ============================================================================
# circuit.sed   circuit lines of a run deck, without its control blocks
# ============================================================================

/^\.control/I,/^\.endc/Id
w circuit.cir
