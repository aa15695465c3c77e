* Blocks whose mismatch draws are known by hand, for the draw layout and its check

.subckt blk_a s n vss
xm1 n s vss vss sg13_lv_nmos w=1u l=0.5u
xm2 s n vss vss sg13_lv_nmos w=1u l=0.5u
xcap s vss cap_cmim w=5u l=5u
.ends blk_a

.subckt blk_front p q vss
xm1 p q vss vss sg13_lv_nmos w=2u l=0.5u
.ends blk_front

.subckt blk_b p q vss
xfront p q vss blk_front
xm2 q p vss vss sg13_lv_nmos w=2u l=0.5u
xr p q vss rppd w=1u l=5u
.ends blk_b

.subckt blk_c d g s b
xm1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends blk_c

.subckt blk_pad p vhv vss
xesd vhv p vss diodevdd_2kv m=2
.ends blk_pad
