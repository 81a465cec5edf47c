Bank via4 beside the smaller fixed capacitor
============================================

With the fixed capacitor cut from 17.6 to 14.9 um square (runs.rst,
section 12), the first DRC run of lasquen_bank failed on the metal5
enclosure of via4 beside it. The via4 arrays that take the plates to the
tank strips were sized from the plate's edge, and at the smaller plate they
reached past the metal5 strip that covers them. layout/lasquen_bank.py now
clips each array to its strip as well as to the plate. ``signoff run
signoff/lasquen_bank.toml`` then passed DRC and LVS, and it passed again in
the CI run of commit c1e87f2.
