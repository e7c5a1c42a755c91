# Forms of the bandgap benches compared

Both forms of every bench at tt and at each row's worst corner of `characterisation.csv`, run by `blocks/bandgap/benches/forms.py` between 41df319 and 03abad0, whose full decks differ only in comments, with the short decks of 03abad0, and read again by `forms.py --read` at 1b49d33. Every figure of the short form lies inside its bound. Three points ended in different ways in the two forms and are not compared.

| Row | Corner | Figure | Full | Short | Difference | Bound | Verdict |
|---|---|---|---|---|---|---|---|
| tempco | tt | tc_ppm | 25.4544 | 25.4544 | +0 | 1 ppm/°C | inside |
| tempco | tt | tilt_ppm | 9.85195 | 9.85195 | +0 | 1 ppm/°C | inside |
| tempco | tt | curvature_ppm | 30.9789 | 30.9789 | +0 | 1 ppm/°C | inside |
| tempco | sf_hot | tc_ppm | 44.0615 | 44.0615 | +0 | 1 ppm/°C | inside |
| tempco | sf_hot | tilt_ppm | -15.9041 | -15.9041 | +0 | 1 ppm/°C | inside |
| tempco | sf_hot | curvature_ppm | 33.8812 | 33.8812 | +0 | 1 ppm/°C | inside |
| line | tt | line_mv_per_v | 0.078777 | 0.0787765 | -4.4e-07 | 0.01 mV/V | inside |
| line | sf_hot | line_mv_per_v | 0.100916 | 0.100914 | -1.83e-06 | 0.01 mV/V | inside |
| iq | tt | vref_v | 0.601822 | 0.601822 | -1.04e-08 | 0.0001 V | inside |
| iq | tt | iq_ua | 28.4692 | 28.4692 | -1.23e-07 | 0.05 uA | inside |
| iq | tt | iptat_ua | 2.07321 | 2.07321 | -7.66e-08 | 0.005 uA | inside |
| iq | tt | ictat_ua | 5.01408 | 5.01408 | -1.6e-09 | 0.005 uA | inside |
| iq | tt | bias_ua | 1.44692 | 1.44692 | -1.16e-07 | 0.005 uA | inside |
| iq | fs_cold | vref_v | 0.605028 | 0.605028 | -6.63e-09 | 0.0001 V | inside |
| iq | fs_cold | iq_ua | 35.981 | 35.981 | -5.1e-08 | 0.05 uA | inside |
| iq | fs_cold | iptat_ua | 1.75601 | 1.75601 | -5.05e-08 | 0.005 uA | inside |
| iq | fs_cold | ictat_ua | 6.48696 | 6.48696 | +8e-10 | 0.005 uA | inside |
| iq | fs_cold | bias_ua | 0.945907 | 0.945907 | -9.65e-08 | 0.005 uA | inside |
| load | tt vdd=2.5 | load_mv_per_ma | 0.00251283 | 0.00250862 | -4.21e-06 | 0.0005 mV/mA | inside |
| load | tt vdd=2.5 | vref_noload_v | 0.601837 | 0.601837 | +5.75e-09 | 0.0001 V | inside |
| load | tt vdd=2.5 | vref_1ma_v | 0.601835 | 0.601835 | +9.96e-09 | 0.0001 V | inside |
| load | fs_cold vdd=2.5 | load_mv_per_ma | 0.00319493 | 0.00320012 | +5.19e-06 | 0.0005 mV/mA | inside |
| load | fs_cold vdd=2.5 | vref_noload_v | 0.605118 | 0.605118 | -3.74e-09 | 0.0001 V | inside |
| load | fs_cold vdd=2.5 | vref_1ma_v | 0.605115 | 0.605115 | -8.93e-09 | 0.0001 V | inside |
| psrr, psrr_1mhz | tt | gain_100hz | -58.2866 | -58.2866 | -1e-05 | 0.3 dB | inside |
| psrr, psrr_1mhz | tt | gain_1mhz | 0.565988 | 0.56599 | +2.4e-06 | 0.3 dB | inside |
| psrr, psrr_1mhz | tt | psrr_db | 58.2866 | 58.2866 | +1e-05 | 0.3 dB | inside |
| psrr, psrr_1mhz | tt | psrr_1mhz_db | -0.565988 | -0.56599 | -2.4e-06 | 0.3 dB | inside |
| psrr, psrr_1mhz | sf_hot | gain_100hz | -52.9391 | -52.9391 | +0 | 0.3 dB | inside |
| psrr, psrr_1mhz | sf_hot | gain_1mhz | -0.818643 | -0.818643 | -1e-07 | 0.3 dB | inside |
| psrr, psrr_1mhz | sf_hot | psrr_db | 52.9391 | 52.9391 | +0 | 0.3 dB | inside |
| psrr, psrr_1mhz | sf_hot | psrr_1mhz_db | 0.818643 | 0.818643 | +1e-07 | 0.3 dB | inside |
| spread | tt, sample 36 | way | 0 | 2 |  |  | not compared: the two forms ended in different ways |
| spread | tt, worst of 39 samples: 20 | vref_v | 0.596801 | 0.596801 | +5.59e-08 | 0.0001 V | inside |
| spread | tt, worst of 39 samples: 20 | iq_ua | 28.0435 | 28.0435 | +2.01e-06 | 0.05 uA | inside |
| spread | tt, worst of 39 samples: 12 | iptat_ua | 2.06926 | 2.06926 | +4.01e-08 | 0.005 uA | inside |
| spread | tt, worst of 39 samples: 7 | ictat_ua | 4.91097 | 4.91097 | +5.8e-09 | 0.005 uA | inside |
| spread | tt, worst of 39 samples: 20 | bias_ua | 1.41202 | 1.41202 | +1.99e-06 | 0.005 uA | inside |
| spread | tt, sigma/mean of 39 samples | vref_v sigma/mean | 0.00767961 | 0.0076796 | -3.05e-09 | 0.0001 | inside |
| startup_fast | tt | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast | tt | settle_us | 25.0438 | 25.054 | +0.0101 | 1 us | inside |
| startup_fast | tt | residual_ua | 4.24556e-08 | 4.24559e-08 | +2.54e-13 | 1e-06 uA | inside |
| startup_fast | sf_hot | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast | sf_hot | settle_us | 54.8508 | 54.8244 | -0.0264 | 1.1 us | inside |
| startup_fast | sf_hot | residual_ua | 2.73595e-05 | 2.73595e-05 | +7.78e-13 | 2.74e-06 uA | inside |
| startup_fast_cload | tt cload=1n | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast_cload | tt cload=1n | settle_us | 20.5693 | 20.4261 | -0.143 | 1 us | inside |
| startup_fast_cload | tt cload=1n | residual_ua | 4.24559e-08 | 4.24559e-08 | +2.11e-14 | 1e-06 uA | inside |
| startup_fast_cload | sf_hot cload=1n | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast_cload | sf_hot cload=1n | settle_us | 57.2938 | 57.2071 | -0.0867 | 1.15 us | inside |
| startup_fast_cload | sf_hot cload=1n | residual_ua | 2.73596e-05 | 2.73596e-05 | +1.12e-12 | 2.74e-06 uA | inside |
| startup_slow, startup_residual | tt | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_slow, startup_residual | tt | settle_us | 0 | 0 | +0 | 1 us | inside |
| startup_slow, startup_residual | tt | residual_ua | 4.24559e-08 | 4.24559e-08 | -3.35e-16 | 1e-06 uA | inside |
| startup_slow, startup_residual | ff_hot | way | 4 | 0 |  |  | not compared: the two forms ended in different ways |
| startup_residual_hot | tt temp=125 vdd=3.6 | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_residual_hot | tt temp=125 vdd=3.6 | settle_us | 0 | 0 | +0 | 1 us | inside |
| startup_residual_hot | tt temp=125 vdd=3.6 | residual_ua | 2.80524e-05 | 2.80524e-05 | -3.9e-14 | 2.81e-06 uA | inside |
| startup_residual_hot | ff_hot temp=125 vdd=3.6 | way | 4 | 0 |  |  | not compared: the two forms ended in different ways |
| loadstep_settle, loadstep_ripple | tt vdd=2.5 | settle_us | 13.2493 | 13.1054 | -0.144 | 1 us | inside |
| loadstep_settle, loadstep_ripple | tt vdd=2.5 | tail_mv | 1.17826e-05 | 0.000183891 | +0.000172 | 0.001 mV | inside |
| loadstep_settle, loadstep_ripple | sf_hot vdd=2.5 | settle_us | 21.697 | 21.7072 | +0.0102 | 1 us | inside |
| loadstep_settle, loadstep_ripple | sf_hot vdd=2.5 | tail_mv | 1.2747e-05 | 0.000496128 | +0.000483 | 0.001 mV | inside |
| loadstep_settle_cload, loadstep_ripple_cload | tt cload=1n vdd=2.5 | settle_us | 21.075 | 21.1965 | +0.121 | 1 us | inside |
| loadstep_settle_cload, loadstep_ripple_cload | tt cload=1n vdd=2.5 | tail_mv | 1.02492e-06 | 1.12576e-05 | +1.02e-05 | 0.001 mV | inside |
| loadstep_settle_cload, loadstep_ripple_cload | sf_hot cload=1n vdd=2.5 | settle_us | 36.425 | 36.4736 | +0.0486 | 1 us | inside |
| loadstep_settle_cload, loadstep_ripple_cload | sf_hot cload=1n vdd=2.5 | tail_mv | 1.94389e-05 | 2.66983e-05 | +7.26e-06 | 0.001 mV | inside |
| startup_fast_loaded | tt | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast_loaded | tt | settle_us | 29.1385 | 29.0779 | -0.0605 | 1 us | inside |
| startup_fast_loaded | tt | residual_ua | 4.42761e-08 | 4.42772e-08 | +1.1e-12 | 1e-06 uA | inside |
| startup_fast_loaded | sf_hot | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_fast_loaded | sf_hot | settle_us | 76.8137 | 76.7454 | -0.0684 | 1.54 us | inside |
| startup_fast_loaded | sf_hot | residual_ua | 2.79844e-05 | 2.79844e-05 | -1e-13 | 2.8e-06 uA | inside |
| startup_slow_loaded | tt | target_from_ramp | 0 | 0 | +0 | 0.5 | inside |
| startup_slow_loaded | tt | settle_us | 0 | 0 | +0 | 1 us | inside |
| startup_slow_loaded | tt | residual_ua | 4.42771e-08 | 4.42771e-08 | -3.62e-16 | 1e-06 uA | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | crossing | 91311.9 | 91312.1 | +0.22 | 913 Hz | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | phase | -63.3506 | -63.3506 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | loop_100hz | 56.7946 | 56.7946 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | pm_deg | 116.649 | 116.649 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | ugf_khz | 91.3119 | 91.3122 | +0.00022 | 0.913 kHz | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | dc_gain_db | 95.8707 | 95.8707 | +1.13e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=0 vdd=2.5 | gain_100hz_db | 56.7946 | 56.7946 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | crossing | 93171.8 | 93172 | +0.22 | 932 Hz | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | phase | -62.9963 | -62.9963 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | loop_100hz | 56.8865 | 56.8866 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | pm_deg | 117.004 | 117.004 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | ugf_khz | 93.1718 | 93.172 | +0.00022 | 0.932 kHz | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | dc_gain_db | 95.9761 | 95.9761 | +1.13e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=10u vdd=2.5 | gain_100hz_db | 56.8865 | 56.8866 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | crossing | 95736.2 | 95736.3 | +0.11 | 957 Hz | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | phase | -62.4571 | -62.4571 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | loop_100hz | 57.0093 | 57.0093 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | pm_deg | 117.543 | 117.543 | +2e-05 | 0.5 ° | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | ugf_khz | 95.7362 | 95.7363 | +0.00011 | 0.957 kHz | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | dc_gain_db | 96.1047 | 96.1047 | +5.72e-06 | 0.3 dB | inside |
| loop_pm | tt cload=0 iload=1m vdd=2.5 | gain_100hz_db | 57.0093 | 57.0093 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | crossing | 53741.3 | 53741.3 | +0.06 | 537 Hz | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | phase | -117.355 | -117.355 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | loop_100hz | 56.7946 | 56.7946 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | pm_deg | 62.6453 | 62.6453 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | ugf_khz | 53.7413 | 53.7413 | +6e-05 | 0.537 kHz | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | dc_gain_db | 95.8707 | 95.8707 | +1.13e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=0 vdd=2.5 | gain_100hz_db | 56.7946 | 56.7946 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | crossing | 64382.9 | 64382.9 | +0.08 | 644 Hz | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | phase | -106.543 | -106.543 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | loop_100hz | 56.8865 | 56.8866 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | pm_deg | 73.4565 | 73.4565 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | ugf_khz | 64.3829 | 64.3829 | +8e-05 | 0.644 kHz | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | dc_gain_db | 95.9761 | 95.9761 | +1.13e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=10u vdd=2.5 | gain_100hz_db | 56.8865 | 56.8866 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | crossing | 94823.7 | 94823.8 | +0.11 | 948 Hz | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | phase | -68.8397 | -68.8397 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | loop_100hz | 57.0093 | 57.0093 | +1e-05 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | pm_deg | 111.16 | 111.16 | +0 | 0.5 ° | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | ugf_khz | 94.8237 | 94.8238 | +0.00011 | 0.948 kHz | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | dc_gain_db | 96.1047 | 96.1047 | +5.72e-06 | 0.3 dB | inside |
| loop_pm | tt cload=1n iload=1m vdd=2.5 | gain_100hz_db | 57.0093 | 57.0093 | +1e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | crossing | 50753.5 | 50753.6 | +0.03 | 508 Hz | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | phase | -84.9356 | -84.9356 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | loop_100hz | 53.8362 | 53.8362 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | pm_deg | 95.0644 | 95.0644 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | ugf_khz | 50.7535 | 50.7536 | +3e-05 | 0.508 kHz | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | dc_gain_db | 93.524 | 93.524 | +4.14e-06 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=0 vdd=2.5 | gain_100hz_db | 53.8362 | 53.8362 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | crossing | 51727.1 | 51727.1 | +0.03 | 517 Hz | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | phase | -84.77 | -84.77 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | loop_100hz | 53.9812 | 53.9812 | +1e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | pm_deg | 95.23 | 95.23 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | ugf_khz | 51.7271 | 51.7271 | +3e-05 | 0.517 kHz | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | dc_gain_db | 93.676 | 93.676 | +4.13e-06 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=10u vdd=2.5 | gain_100hz_db | 53.9812 | 53.9812 | +1e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | crossing | 53271.3 | 53271 | -0.26 | 533 Hz | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | phase | -84.4888 | -84.4888 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | loop_100hz | 54.2104 | 54.2104 | -3e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | pm_deg | 95.5112 | 95.5112 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | ugf_khz | 53.2713 | 53.271 | -0.00026 | 0.533 kHz | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | dc_gain_db | 93.9133 | 93.9133 | -3.93e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=0 iload=1m vdd=2.5 | gain_100hz_db | 54.2104 | 54.2104 | -3e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | crossing | 36737.1 | 36737.1 | +0.01 | 367 Hz | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | phase | -128.841 | -128.841 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | loop_100hz | 53.8361 | 53.8361 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | pm_deg | 51.1586 | 51.1586 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | ugf_khz | 36.7371 | 36.7371 | +1e-05 | 0.367 kHz | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | dc_gain_db | 93.524 | 93.524 | +4.14e-06 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=0 vdd=2.5 | gain_100hz_db | 53.8361 | 53.8361 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | crossing | 42997.7 | 42997.7 | +0.02 | 430 Hz | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | phase | -118.386 | -118.386 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | loop_100hz | 53.9812 | 53.9812 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | pm_deg | 61.6135 | 61.6135 | +0 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | ugf_khz | 42.9977 | 42.9977 | +2e-05 | 0.43 kHz | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | dc_gain_db | 93.676 | 93.676 | +4.13e-06 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=10u vdd=2.5 | gain_100hz_db | 53.9812 | 53.9812 | +0 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | crossing | 53143.4 | 53143.1 | -0.26 | 531 Hz | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | phase | -88.5682 | -88.5682 | +2e-05 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | loop_100hz | 54.2104 | 54.2104 | -3e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | pm_deg | 91.4318 | 91.4318 | +2e-05 | 0.5 ° | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | ugf_khz | 53.1434 | 53.1431 | -0.00026 | 0.531 kHz | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | dc_gain_db | 93.9133 | 93.9133 | -3.93e-05 | 0.3 dB | inside |
| loop_pm | ff_hot cload=1n iload=1m vdd=2.5 | gain_100hz_db | 54.2104 | 54.2104 | -3e-05 | 0.3 dB | inside |
| core_loop_pm | tt | crossing | 65198.7 | 65198.7 | +0 | 652 Hz | inside |
| core_loop_pm | tt | phase | -121.512 | -121.512 | +0 | 0.5 ° | inside |
| core_loop_pm | tt | loop_100hz | 56.4569 | 56.4569 | +0 | 0.3 dB | inside |
| core_loop_pm | tt | pm_deg | 58.4876 | 58.4876 | +0 | 0.5 ° | inside |
| core_loop_pm | tt | ugf_khz | 65.1987 | 65.1987 | +0 | 0.652 kHz | inside |
| core_loop_pm | tt | dc_gain_db | 64.4896 | 64.4896 | -4e-09 | 0.3 dB | inside |
| core_loop_pm | tt | gain_100hz_db | 56.4569 | 56.4569 | +0 | 0.3 dB | inside |
| core_loop_pm | fs_cold | crossing | 103598 | 103598 | +0 | 1.04e+03 Hz | inside |
| core_loop_pm | fs_cold | phase | -127.653 | -127.653 | +0 | 0.5 ° | inside |
| core_loop_pm | fs_cold | loop_100hz | 60.6299 | 60.6299 | +0 | 0.3 dB | inside |
| core_loop_pm | fs_cold | pm_deg | 52.3474 | 52.3474 | +0 | 0.5 ° | inside |
| core_loop_pm | fs_cold | ugf_khz | 103.598 | 103.598 | +0 | 1.04 kHz | inside |
| core_loop_pm | fs_cold | dc_gain_db | 67.6421 | 67.6421 | -1e-09 | 0.3 dB | inside |
| core_loop_pm | fs_cold | gain_100hz_db | 60.6299 | 60.6299 | +0 | 0.3 dB | inside |
| mirror_ratio | tt | i_gate_ua | 0.6253 | 0.6253 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_q3_ua | 2.50726 | 2.50726 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_a_ua | 1.25411 | 1.25411 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_vb_ua | 5.0152 | 5.0152 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_e1_ua | 0.626556 | 0.626556 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_e2_ua | 0.626556 | 0.626556 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_tail_ua | 1.25302 | 1.25302 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | i_nref_ua | 0.626821 | 0.626821 | +0 | 0.0005 uA | inside |
| mirror_ratio | tt | ratio_q3 | 4.0097 | 4.0097 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_a | 2.00562 | 2.00562 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_vb | 8.02047 | 8.02047 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_e1 | 1.00201 | 1.00201 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_e2 | 1.00201 | 1.00201 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_tail | 2.00388 | 2.00388 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_nref | 1.00243 | 1.00243 | +0 | 0.001 | inside |
| mirror_ratio | tt | ratio_err_pct | 0.281 | 0.281 | +0 | 0.1 % | inside |
| mirror_ratio | ff_hot | i_gate_ua | 0.6253 | 0.6253 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_q3_ua | 2.50936 | 2.50936 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_a_ua | 1.25562 | 1.25562 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_vb_ua | 5.01987 | 5.01987 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_e1_ua | 0.627024 | 0.627024 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_e2_ua | 0.627024 | 0.627024 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_tail_ua | 1.25397 | 1.25397 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | i_nref_ua | 0.627347 | 0.627347 | +0 | 0.0005 uA | inside |
| mirror_ratio | ff_hot | ratio_q3 | 4.01304 | 4.01304 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_a | 2.00803 | 2.00803 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_vb | 8.02794 | 8.02794 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_e1 | 1.00276 | 1.00276 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_e2 | 1.00276 | 1.00276 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_tail | 2.00538 | 2.00538 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_nref | 1.00327 | 1.00327 | +0 | 0.001 | inside |
| mirror_ratio | ff_hot | ratio_err_pct | 0.4016 | 0.4016 | +0 | 0.1 % | inside |
| noise_1khz, noise_100khz | tt | nv_1khz | 439.903 | 439.902 | -0.000517 | 4.4 nV/√Hz | inside |
| noise_1khz, noise_100khz | tt | nv_100khz | 220.514 | 220.514 | -0.000141 | 2.21 nV/√Hz | inside |
