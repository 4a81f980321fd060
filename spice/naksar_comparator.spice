* naksar_comparator: the preamplifier and the StrongARM latch with its SR output.
* outp = 1 (vdd) when inp > inn, taken from the SR latch, which holds while the latch is precharged
* (clk high or len low). inp and inn are the DAC top plates; the preamp isolates them while sample
* is high. ibias takes 10 uA from the bench (into the preamp's NMOS diode).
.subckt naksar_comparator inp inn clk en len sample ibias outp outn vdd vss
xpre inp inn pop pon ibias en sample vdd vss naksar_preamp
* Both cells are drawn (layout/naksar_core.tcl); their wiring comes with their extracted netlists
* (signoff/naksar.toml), so this level carries no wire estimate of its own.
xlat pop pon clk len outp outn vdd vss naksar_latch
.ends naksar_comparator
