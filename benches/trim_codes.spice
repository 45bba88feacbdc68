* trim codes as cmos levels through 1 kohm
vpzc3 pzc3_source 0 {floor(pzc_code/8)*vdd}
rpzc3 pzc3_source pzc3 1k
vpzc2 pzc2_source 0 {(floor(pzc_code/4)-2*floor(pzc_code/8))*vdd}
rpzc2 pzc2_source pzc2 1k
vpzc1 pzc1_source 0 {(floor(pzc_code/2)-2*floor(pzc_code/4))*vdd}
rpzc1 pzc1_source pzc1 1k
vpzc0 pzc0_source 0 {(pzc_code-2*floor(pzc_code/2))*vdd}
rpzc0 pzc0_source pzc0 1k
vpeak1 peak1_source 0 {floor(peak_code/2)*vdd}
rpeak1 peak1_source peak1 1k
vpeak0 peak0_source 0 {(peak_code-2*floor(peak_code/2))*vdd}
rpeak0 peak0_source peak0 1k
