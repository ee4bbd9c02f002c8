"""Table indices and measurement versions shared by the measurement and the Liberty writer."""

SLEWS_PS = (5.0, 10.0, 20.0, 40.0, 80.0)
LOADS_FF = (0.72, 1.44, 2.88, 5.76, 11.52)
CONSTRAINT_SLEWS_PS = (5.0, 20.0, 80.0)     # pin and clock transition of setup and hold
QUANTITIES = ("rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps")

# the variants of a cell; the first two are written to Liberty
VARIANTS = ("drawn", "equivalent", "sliced", "egl_on", "egl_off")
LIBERTY_KINDS = VARIANTS[:2]

# Bump when a deck, a measurement or a constraint setting changes, so cached results are not reused.
# Version 12 starts each trial 20 ps after its op and ends each delay run when its own point settles.
# Version 13 starts each delay run from the node voltages at the end of its edge's one write.
# Version 14 takes SETN's and RESETN's pulse widths over every level of CLK and D.
MEASURE_VERSION = 14

# Bump when only the leakage reading changes. A cached record of an older leakage version has
# its leakage states measured again and keeps the rest. Version 2 counts the inputs held high.
LEAKAGE_VERSION = 2
