* naksar_comparator: the preamplifier and the StrongARM latch with its SR output.
* outp = 1 (vdd) when inp > inn, taken from the SR latch, which holds while the latch is precharged
* (clk high or len low). inp and inn are the DAC top plates; the preamp isolates them while sample
* is high. ibias takes 10 uA from the bench (into the preamp's NMOS diode).
.subckt naksar_comparator inp inn clk en len sample ibias outp outn vdd vss
* This level is drawn too (layout/naksar_core.tcl: the latch over the preamp, its inputs facing the
* preamp's outputs, pop and pon drawn, the supplies strapped): this file is its schematic (LVS,
* signoff/drawn.toml) and what `signoff sim --schematic` runs; every other run simulates the
* drawn comparator's one flat extraction, both cells and the route between them with their wiring
* capacitance (signoff/naksar.toml), so this level carries no wire estimate of its own.
xpre inp inn pop pon ibias en sample vdd vss naksar_preamp
xlat pop pon clk len outp outn vdd vss naksar_latch
.ends naksar_comparator
