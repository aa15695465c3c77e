# TIMEOUT floor

The smallest TIMEOUT setting was 6 (64 decisions), chosen when the four searches of a part with offsets up to 3 LSB took at most 56 decisions. The searches of a part with a larger offset cross 2|v| codes each, and a part at slow with a zero at code 8 and an offset of 5 LSB takes 66 decisions, so that setting would have flagged a part that trains. The offsets of the limiter sensor reach several LSB at one sigma (Kamrail architecture, Range under mismatch), so the old count no longer bounded a healthy part.

The floor is now 7 (128 decisions). Over zeros within 5.1 LSB of codes 8 and 56 and offsets up to 4.5 LSB, the worst part that trains takes 65 decisions at the +8% end and 63 at the -8% end, and the logic bench trains both at the smallest setting. Fixed.
