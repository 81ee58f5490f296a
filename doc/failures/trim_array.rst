Trim array
==========

1 Range short at the slow, cold corner
--------------------------------------

With units of 0.42/0.15 um the full word span covered only -13.1 to +12.9 mV
at ss, 1.62 V, -40 C (schematic, no mismatch), against the required 20 mV each
way. The channel capacitance of a minimum-length unit is small beside the
68 fF wire estimate and the latch gates on each preamp output, and the preamp
runs at its highest gm/Id when cold. The unit length was raised to 0.23 um.

2 Large groups weighed less than their unit count
-------------------------------------------------

The offset step at the 31 to 32 transition was 0.55 mV against 1.20 mV
elsewhere (ss, 85 C), and 1.05 mV at 15 to 16. The falling preamp output
dragged each control line through the channel capacitance of its group, so a
group of 32 units on a weak line counted for less, and the xn lines, driven
straight from the trim word, did not suffer the same loss as the xp lines
behind an inverter. Every line now has its own inverter, the same on both
sides, with 2 um devices for the groups of 16 and 32. The 31 to 32 step then
matched the others.
