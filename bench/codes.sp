* Working codes: DUTY 4 is nearest 56% at tt (56.8%, DUTY 3 54.9%). DELAY 4 puts the edge 0.97 ns after CLK falls at tt on the drawn core (doc/failures.rst, evaluation window and swing case).
.param duty_b0=0 duty_b1=0 duty_b2=1 delay_b0=0 delay_b1=0 delay_b2=1
