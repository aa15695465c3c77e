# duty_sense

## Half step and ripple of the two-section sensor

The sensor with two 40 ns sections gave a half step of 1.63 mV at typical, 0.37 LSB against 0.5 LSB, and 0.107 mV of ripple between its outputs. The same bench at the other corners gave a half step of 1.56 mV (slow) and 1.73 mV (fast), and 0.129 mV of ripple at fast. The half step is set by the ratio of the first-section resistance to the rhigh, and 10k against 1.7 Meg was too small. The ripple figure also held part of the comparator kickback. The sensor now has three sections and a 615k rhigh against a 5.3k first section.

## Slowest pole near 13 ns

The ripple at 400 MHz falls with the product of the three section time constants. The bcs resistor and capacitor corners together with -40 °C cut every section's time constant by about 20%, so the ripple at fast is about 1.9 times the ripple at typical. A copy of the final sensor with all capacitors scaled to put the slowest pole at 13.5 ns gave 0.75 mV of sampled ripple at fast. Even an RC ladder whose sections step in impedance by a factor of ten leaves about 0.17 mV at fast when its slowest pole is 13 ns (arithmetic on the ladder, not simulated). We kept sections of 14.5, 6.8 and 11.9 ns instead. The loaded ladder then has its slowest pole at 29 ns at typical (computed from the drawn values), its sampled ripple at fast is 0.081 mV, and a one-LSB step needs 105 ns at typical and 128 ns at slow to come within 0.05 LSB.

## Kickback in the ripple

Read over the whole waveform, the final sensor's ripple is 0.57 mV at typical, almost all of it the comparator's kickback while it decides. The kickback starts after the sampling edge and has largely returned by the end of the precharge half-cycle. The testbench now reads the sampled ripple over the last 4 ns of five precharge half-cycles, which is 0.043 mV at typical, and prints the whole-waveform figure beside it.

## Offset from the bench clock

A version of the testbench cut its clock from a triangle wave with a behavioural source, so that the duty could step in the middle of a run. It read -0.17 mV at 50% duty, and the clock source itself averaged -0.16 mV, because the simulator does not place time points on the corners of a behavioural waveform. The clock now comes from pulse sources, and the duty step is added by two small trapezoid sources in series that move each edge by half a step. The sensor then reads +0.006 mV at 50% at typical.

## Chop swap at the clock inputs

With the chop swap at the clock inputs, as in the two-section sensor, raising chop reversed the 24 mV peak-to-peak ripple on the first filter nodes. Their difference stepped by about 30 mV, and 100 ns later the output was still 1.5 mV (0.34 LSB) from its settled value at typical. A decision taken after the usual settle at the start of a chop-high search could then go the wrong way and end that search at a false trip. The swap now sits behind the first section, whose mismatch gives no offset because it carries no DC current apart from the half step. The error 100 ns after raising chop fell to 0.15 mV at typical, and the gain rose from 11.4 to 12.0 mV per % because the transmission gates no longer carry the clock at its two levels.

The figures are from `benches/unit/sense_tb.sp` on the schematic, at the corner named. The two-section figures at slow and fast are from earlier runs of that bench.
