* JURAM periphery header
.subckt juram_pgate vdd vss vddp slp slp_b hold hold_b

* start the trickle from slp_b
* slp_b rises slowly, since it charges the source switch's gate, and slp follows it only near
* two thirds of the supply through a narrow device. This chain trips near 0.6 V of slp_b and
* drives the trickle's gate itself, which turns the trickle on 0.7 ns before slp falls at ff and
* 0.4 ns sooner at ss than a buffer on slp. Each stage idles with its off device stacked or long.
xpstart1  start1 slp_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u        ;* weak, so the stage trips low on slp_b
xnstart1a start1 slp_b nstart1 vss sg13_lv_nmos w=1.5u l=0.13u     ;* a stack, not a long device: longer NMOS leak more
xnstart1b nstart1 slp_b vss vss sg13_lv_nmos w=1.5u l=0.13u     ;* ten times the pull-up
xpstart2  start2 start1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u         ;* off through retention
xnstart2  start2 start1 vss vss sg13_lv_nmos w=0.3u l=0.13u       ;* falls only at sleep entry
xpstart3  trickle_gate start2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ;* turns the trickle off at sleep entry
xnstart3a trickle_gate start2 nstart3 vss sg13_lv_nmos w=2u l=0.13u  ;* pulls 90 um of thick gate down in about 0.4 ns
xnstart3b nstart3 start2 vss vss sg13_lv_nmos w=2u l=0.13u       ;* stacked: off through retention

* trickle header, on as soon as the sleep ends
* Its saturation current charges the rail at a near constant rate, about 2 mA at ff and 0.6 mA at ss,
* below a read's supply peak at every corner.
xtrickle vddp trickle_gate vdd vdd sg13_hv_pmos w=90u l=0.4u ng=9   ;* vddp to two thirds in 1.8 ns at ss

* main header, on once vddp is up
xmain vddp main_gate vdd vdd sg13_hv_pmos w=200u l=0.4u ng=20   ;* 76 ohm at tt, 125 ohm at ss: a read droops vddp 55 to 75 mV

* discharge the gated rail through retention
* A rail held at 0 V leaves no periphery node floating, so nothing gated can drift up and
* switch on, and every wake-up starts from the same charge.
xdischarge vddp slp vss vss sg13_hv_nmos w=1u l=0.45u   ;* empties the rail in about 50 ns

* decoupling on the gated rail
* The header carries most of a read's peak, since a read's events outlast the rail's RC. A
* larger capacitor would barely cut the droop and would slow the wake-up.
xdecap vddp vss cap_cmim w=22u l=22u   ;* 0.73 pF

* sense vddp
xpsense  vddp_b vddp vdd vdd sg13_lv_pmos w=0.4u l=0.13u      ;* with the stack, trips near 0.7 of vdd
xnsense1 vddp_b vddp nsense vss sg13_lv_nmos w=0.3u l=0.13u   ;* stacked: off through retention
xnsense2 nsense vddp vss vss sg13_lv_nmos w=0.3u l=0.13u

* latch the rail's return
* up rises once vddp is sensed and stays high while hold is low, so a read's droop can never
* raise hold or the main header's gate again.
xpup  up vddp_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u   ;* off through retention, wide enough to raise up in about 0.4 ns
xpupk up hold vdd vdd sg13_lv_pmos w=0.15u l=0.2u    ;* only holds up, long to leak little
xnup1 up vddp_b nup vss sg13_lv_nmos w=0.15u l=0.13u   ;* falls only at sleep entry
xnup2 nup hold vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold, high from slp until vddp is up
* hold drives only the clamps and the isolation gate, so it falls in about 0.5 ns at ss.
xphold  hold slp_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u   ;* raises the clamps at sleep entry, long as it idles off
xpholdu hold up vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xnhold1 hold slp_b nhold vss sg13_lv_nmos w=1u l=0.13u   ;* about 20 fF of clamp and isolation gates
xnhold2 nhold up vss vss sg13_lv_nmos w=1u l=0.13u

* main header's gate, the same NAND as hold
* Its own gate keeps the header's 0.27 pF off hold, and its fall over about 1.8 ns lets the main
* header take the rail from the trickle without a step of current.
xpmain1 main_gate slp_b vdd vdd sg13_lv_pmos w=0.6u l=0.2u   ;* turns the header off at sleep entry
xpmain2 main_gate up vdd vdd sg13_lv_pmos w=0.6u l=0.2u
xnmain1 main_gate slp_b nmain vss sg13_lv_nmos w=2u l=0.13u   ;* sets the soft turn-on, stacked: off through retention
xnmain2 nmain up vss vss sg13_lv_nmos w=2u l=0.13u

* hold_b for the isolation gate
xphb hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.2u   ;* one NAND input, long as it idles off
xnhb hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends
