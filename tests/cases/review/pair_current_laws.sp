* Delta V_GS of the sized pair under three bias laws
*
* Both devices of the pair at the starting sizes are diode-connected and
* fed with 100 nA at 27 C. The laws are a constant current, PTAT with a flat resistor
* (the combined library) and PTAT over the drifting resistor of the
* libs.tech/ngspice library. The resistor ratios R(27 C)/R(T) are typed from
* the 0p35 cell in resistor_ngspice.sp. Scaling MTN's current by 50/ratio
* stands for a ratio S_TN/S_TK other than 50, because its fingers are equal.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include vgs_pair_start.spice

XPAIR dk dk 0 dn dn 0 0 vgs_pair
IMTK 0 dk dc 100n
IMTN 0 dn dc 100n

.control
set num_threads=1
compose temperatures values (-40) (-10) 27 80 125
compose drift values 0.900508 0.945174 1.0 1.075561 1.133801
compose sweep values (-40) (-25) (-10) 5 20 27 35 50 65 80 95 110 125
let delta = vector(length(sweep))

* Laws: 0 constant, 1 PTAT with a flat resistor, 2 PTAT over the drifting one
foreach law 0 1 2
  let index = 0
  while index < length(temperatures)
    let temperature = temperatures[index]
    option temp=$&temperature
    let current = 100e-9
    if $law > 0
      let current = 100e-9 * (temperature + 273.15) / 300.15
    end
    if $law > 1
      let current = current * drift[index]
    end
    alter IMTK dc = $&current
    alter IMTN dc = $&current
    op
    let delta_mv = (v(dk) - v(dn)) * 1000
    echo "dvgs_mv $law at $&temperature C = $&delta_mv"
    let index = index + 1
  end
end

* Box TC under the PTAT law for other ratios, by scaling MTN's current
foreach ratio 20 25 29 33 40 50 65
  let index = 0
  while index < length(sweep)
    let temperature = sweep[index]
    option temp=$&temperature
    let current = 100e-9 * (temperature + 273.15) / 300.15
    let mtn_current = current * 50 / $ratio
    alter IMTK dc = $&current
    alter IMTN dc = $&mtn_current
    op
    let delta[index] = v(dk) - v(dn)
    let index = index + 1
  end
  let box_ppm = (vecmax(delta) - vecmin(delta)) / (delta[5] * 165) * 1e6
  echo "box_ppm ptat at ratio $ratio = $&box_ppm"
end
.endc
.end
