* Working codes from the duty bench at tt: duty code 4 (56.0%), delay code 3 (evaluation edge nearest 0.95 ns)
.param duty_b0=0 duty_b1=0 duty_b2=1 delay_b0=1 delay_b1=1 delay_b2=0
