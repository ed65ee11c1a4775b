noise method on a noisy resistor of known value, read back as input noise

.param resistance=1k

* the bench's source: 200 ohm, noiseless
Vsource src 0 dc 0 ac 1
Rsource src in 200 noisy=0

* a noisy resistor into an ideal amplifier of gain 8 with 2 pF load
Rknown in amp_in {resistance}
Eamp out 0 amp_in 0 -8
Cload out 0 2p

.control
noise v(out) vsource lin 1 1meg 1meg
wrdata noise.data inoise_spectrum
.endc
.end
