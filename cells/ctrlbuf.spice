* ctrlbuf: controller output to the analog core at the core supply

.subckt ctrlbuf A Y VDD VSS
XMN1 AN A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 AN A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* 100 fF in 1.5 ns, slow_cold
XMP2 Y AN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* 100 fF in 1.5 ns, slow_cold
.ends ctrlbuf
