* rovfbb_sense bench: rails, references, the gate bias and D1 around the sensor
.param iref27=0.10m isense27=0.22m
.param loop_level=1 pd_level=0
.param t_vdd=0 t_vdd18=0 t_ramp=0.1u

* RAILS
* DC values for op and ac, ramps for a start-up transient. The sensor's own
* current from VDD18 is read in Vsense18.
Vdd vdd 0 dc {vdd} pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd})
Vdd18 vdd18 0 dc {vdd18} pwl(0 0 {t_vdd18} 0 {t_vdd18+t_ramp} {vdd18})
Vsense18 vdd18 vdd18_dut 0

* LOGIC
* LOOP and PD are 1.8 V logic, so they follow VDD18 from the start.
Eloop loop 0 vdd18 0 {loop_level}
Epd pd 0 vdd18 0 {pd_level}

* REFERENCES
* PTAT from the 1.8 V rail, as IREF in rovfbb_tb.sp. Each source fades out within
* about 0.1 V of VDD18, as the chip's pfet outputs do, so a blocked ISENSE and a
* rail still ramping carry no current. Within 1 V of the rail the factor is 1.
Bref vdd18 iref I=iref27*(temper+273.15)/300.15*max(0, 1 - exp(-(v(vdd18) - v(iref))/50m))
Bsense vdd18 isense_src I=isense27*(temper+273.15)/300.15*max(0, 1 - exp(-(v(vdd18) - v(isense_src))/50m))
Visense isense_src isense 0

* GATE BIAS
* The drawn mirror sets M1's gate. The 20 mV source stands in for the lowering
* of the gate in loop mode, which the mirror takes on separately.
xmirror iref vg1 vg2 0 rovfbb_mirror
Vlower iref vg 20m

* D1
* M1's drain at eight times ISENSE: L5's 10.73 ohm, Rd1's 0.2 ohm and
* rdrain_m1's 0.6 ohm below VDD.
Bd1 d1 0 V=v(vdd) - 8*i(Visense)*11.5
