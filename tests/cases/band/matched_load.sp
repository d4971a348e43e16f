* Matched 50 ohm load at PORT that makes no noise, with OUT tied to PORT
Rload PORT 0 50 noisy=0
Vtie OUT PORT 0
