* Capravo bench record: run the transient and write the saved vectors to wave.txt, one time column,
* with their names, for capravo/measure.py (bench part).
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt all
.endc
