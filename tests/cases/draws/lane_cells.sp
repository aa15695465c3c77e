* A lane of the case blocks, one block twice and one instance over two lines

.subckt tx_lane s n p q g d r t u w vss
xa s n vss blk_a
xb p q
+ vss blk_b
xc d g s vss blk_c
xd r t vss blk_a
xpad u w vss blk_pad
.ends tx_lane
