kit: sky130A
resolution: 10
vref: 1.8
sample_rate: 1.0e6
linearity_yield: 0.9
comparator_noise_lsb: 0.3001
