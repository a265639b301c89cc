* Bench reference current for the macro's IBIAS pin (bench part, not part of the macro).
* A PMOS mirror on the bench's own supply VBS sources {ibias} into OUT, so the pin sees a real
* source: about 1 MOhm of output resistance and a compliance that ends near VBS - 0.35 V. When the
* macro opens its IBIAS path in sleep, the mirror saturates out and its current falls to leakage,
* as a real reference would. Sizes: W/L = 16u/4u keeps the copy within 1 % of {ibias} for pin
* voltages up to 0.7 V at ss, 1.08 V, -40 C and up to 0.9 V at ff, 1.32 V, 85 C (scratch DC sweep).
.subckt bench_ibias VBS OUT
Iref refd 0 {ibias}
XMd refd refd VBS VBS sg13_lv_pmos w=16u l=4u ng=4
XMo OUT refd VBS VBS sg13_lv_pmos w=16u l=4u ng=4
.ends bench_ibias

* A mirror bank: one reference diode and two outputs of the same size, as a system that shares one
* reference among macros would have (R15: the datasheet asks for one branch a macro; this bank shows why).
.subckt bench_ibias_bank VBS OUTA OUTB
Iref refd 0 {ibias}
XMd refd refd VBS VBS sg13_lv_pmos w=16u l=4u ng=4
XMa OUTA refd VBS VBS sg13_lv_pmos w=16u l=4u ng=4
XMb OUTB refd VBS VBS sg13_lv_pmos w=16u l=4u ng=4
.ends bench_ibias_bank
