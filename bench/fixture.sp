* Etavolt bench fixture

.include dut.sp

* trim pins from the tester, code 1000 until the search sets them
vtrim3 t3 0 {vdd}
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
