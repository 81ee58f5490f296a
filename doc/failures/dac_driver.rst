DAC driver
==========

1. Bit-8 driver too weak when cold
----------------------------------
With a 4 um pfet_01v8_lvt pull-up on the bit-8 halves, the top-plate difference
was still 0.46 LSB from its final value 25 ns after the driver input edge at
ss, 1.62 V, -40 C. Doubling every width (8 um pull-up, 2 um pull-down on bit 8)
brings the residual to 2e-4 LSB.
