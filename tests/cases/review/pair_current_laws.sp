* Delta V_GS of the sized pair under three bias laws
*
* Both devices of netlist/vgs_pair.spice are diode-connected and fed with
* 100 nA at 27 C. The laws are a constant current, PTAT with a flat resistor
* (the combined library) and PTAT over the drifting resistor of the
* libs.tech/ngspice library. The resistor ratios R(27 C)/R(T) are typed from
* the 0p35 cell in resistor_ngspice.sp.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../netlist/vgs_pair.spice

XPAIR dk dk 0 dn dn 0 0 vgs_pair
IMTK 0 dk dc 100n
IMTN 0 dn dc 100n

.control
set num_threads=1
compose temperatures values (-40) (-10) 27 80 125
compose drift values 0.900508 0.945174 1.0 1.075561 1.133801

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
.endc
.end
