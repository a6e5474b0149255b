Noise bench source temperature

* the same source line as the noise bench, into a noiseless load
vsrc emf 0 dc 0 ac 1
rsrc emf pin 50 temp=-10.15
rload pin 0 50 noisy=0

.control
* print the source's output noise at three temperatures
foreach celsius -20 27 85
  option temp=$celsius
  noise v(pin) vsrc lin 1 28e9 28e9 1
  print onoise_rsrc
end
.endc
.end
