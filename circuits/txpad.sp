.subckt txpad pad core vhv vss
xesd_up vhv pad vss diodevdd_2kv m=5  $ 108 fF at 3.25 V
xesd_dn vhv pad vss diodevss_2kv m=5  $ 108 fF at 3.25 V
cpad pad vss 80f                      $ pad metal stack to substrate
rw pad core 0.3                       $ run from drv_stage to the pad: 100 um of TopMetal1, 7 um wide
cw core vss 20f                       $ the same run, about twice its plate and fringe capacitance
.ends txpad
