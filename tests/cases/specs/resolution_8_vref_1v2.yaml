kit: sky130A
resolution: 8
vref: 1.2
sample_rate: 1.0e6
linearity_yield: 0.9
comparator_noise_lsb: 0.15
