*ng_script
* The two-tone transient of the lin_ota bench and its reference: 1024 samples over 1 us after 0.5 us.
* The maximum step is the sample interval, which near the IM3 row reads within 0.001 dB of a
* sixteenth of it at a fifth of the cost (bench-step in tests/lin_ota.test).
tran 0.9765625n 1.4990234375u 0.5u 0.9765625n
