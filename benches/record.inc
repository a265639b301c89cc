* record: run, then write the saved vectors to wave.txt with their names (capravo/measure.py reads it)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt all
.endc
