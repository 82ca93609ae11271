* Simulator CPU time
* Include it after the last analysis: it prints cpu_s, the CPU seconds of this ngspice process.

.control
shell python3 $ROOT/benches/cpu_time.py
.endc
