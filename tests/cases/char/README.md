# Characterisation cases

`tt/` holds ngspice output of `bin/lasvo characterise`, with MTN's fingers
at 2.145 um, as `bin/lasvo solve` left them on 2026-12-25. The MTK and MTN
files keep the sweeps at -40, 5, 20, 80 and 125 C between 0.01 and 2000 nA
per um of a 2 um width, filtered with

    awk -F, -v w=2 'NR==1 || (($1==-40 || $1==5 || $1==20 || $1==80 || $1==125) \
        && $3/w >= 1e-11 && $3/w <= 2e-6)' build/char/tt/mtn.csv

and `resistor.csv` and `capacitors.csv` are copied whole. The fit tests
read them as they are.

`widths.tcl` records the finger widths of the sweeps, as `bin/lasvo characterise`
writes it beside them.
