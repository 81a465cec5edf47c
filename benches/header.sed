# ============================================================================
# header.sed   model and parameter lines of a run deck
# ============================================================================

/^\.control/I,/^\.endc/Id
/^\.subckt/I,/^\.ends/Id
/^\.\(param\|include\|lib\|options\?\|temp\|model\|global\|func\)[ \t]/Iw header.cir
