# Characterisation cases

`tt/` holds ngspice output of `bin/lasvo characterise --corners tt`, run at
commit 1c54689 with the settings of `design/char.tcl` of that commit. The
MTK and MTN files keep the sweeps at -40, 20 and 125 C only, filtered with

    awk -F, 'NR==1 || $1==-40 || $1==20 || $1==125' build/char/tt/mtn.csv

and `resistor.csv` is copied whole. The fit tests read them as they are.
