* kaolna steady supplies: both pads at {vdd}, the bench bias current drawn from vdd so supply power counts it, en high
Vsup vdd_pad 0 {vdd}
Vdump dump_pad 0 {vdd}
Ibias vdd ibias 100u
* enabled
Ven pinen 0 {vdd}
