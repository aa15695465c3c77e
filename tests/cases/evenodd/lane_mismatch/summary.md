## Input duty error -8%

| sample | bit_errors | bits_checked | even_odd_ps | even_odd_signed_ps | even_odd_prbs_signed_ps | model_even_odd_ps | model_dcc_code | cpu_seconds |
|---|---|---|---|---|---|---|---|---|
| slow_duty_error_-0.08_sample_1 | 0 | 127 | 9.00 | 9.00 | 6.00 | 5.00 | 56 | 500.0 |
| slow_duty_error_-0.08_sample_2 | 0 | 127 | 14.00 | 14.00 | 10.00 | 8.00 | 57 | 510.0 |
| slow_duty_error_-0.08_sample_3 | 0 | 127 | 10.00 | 10.00 | 7.00 | 6.00 | 56 | 505.0 |

- bit errors: 0 in all samples
- even_odd_ps worst: 14.00 ps (slow_duty_error_-0.08_sample_2) against 40 ps, met
- even_odd_ps mean plus three sigma: 11.00 + 3 x 2.65 = 18.94 ps against 40 ps, met
- even_odd_prbs_signed_ps: worst +10.00 ps (slow_duty_error_-0.08_sample_2), mean +7.67 ps, sigma 2.08 ps, |mean| plus three sigma 13.91 ps against 40 ps, met

## Input duty error +8%

| sample | bit_errors | bits_checked | even_odd_ps | even_odd_signed_ps | even_odd_prbs_signed_ps | model_even_odd_ps | model_dcc_code | cpu_seconds |
|---|---|---|---|---|---|---|---|---|
| slow_duty_error_0.08_sample_1 | 0 | 127 | 3.00 | -3.00 | -1.00 | 4.00 | 8 | 500.0 |
| slow_duty_error_0.08_sample_2 | 0 | 127 | 11.00 | 11.00 | 8.00 | 6.00 | 9 | 510.0 |
| slow_duty_error_0.08_sample_3 | 0 | 127 | 7.00 | 7.00 | 5.00 | 2.00 | 8 | 505.0 |

- bit errors: 0 in all samples
- even_odd_ps worst: 11.00 ps (slow_duty_error_0.08_sample_2) against 40 ps, met
- even_odd_ps mean plus three sigma: 7.00 + 3 x 4.00 = 19.00 ps against 40 ps, met
- even_odd_prbs_signed_ps: worst +8.00 ps (slow_duty_error_0.08_sample_2), mean +4.00 ps, sigma 4.58 ps, |mean| plus three sigma 17.74 ps against 40 ps, met
