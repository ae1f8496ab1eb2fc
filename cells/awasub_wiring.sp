* awasub_wiring: estimated wiring between the drawn leaves, for the levels and benches that join them

* clock generator out to the switches, the DAC and the comparator
.subckt awasub_clock_wiring trk trk_b rst rst_b hld dac_en strobe vss
XCTRK trk vss cparasitic c=8f                              ; wide line along the sampler's switch row
XCTRKB trk_b vss cparasitic c=5f
XCRST rst vss cparasitic c=5f
XCRSTB rst_b vss cparasitic c=3f
XCHLD hld vss cparasitic c=5f
XCDAC dac_en vss cparasitic c=5f
XCSTB strobe vss cparasitic c=3f
.ends awasub_clock_wiring

* DAC to the amplifier load, and the bias outputs to their blocks
.subckt awasub_block_wiring ap an pbias vcm vref2 vss
XCWA ap vss cparasitic c=5f
XCWN an vss cparasitic c=5f
XCWP pbias vss cparasitic c=20f                            ; to the tail and the 32 DAC units
XCWV vcm vss cparasitic c=15f
XCWR vref2 vss cparasitic c=10f
.ends awasub_block_wiring
