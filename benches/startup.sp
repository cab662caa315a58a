* bias start-up from power-down

* SUPPLY, ENABLE AND REFERENCES
* VCM comes from fp_refdiv, which EN gates like the bias, so VCM starts with EN
* as it does in the part.
Vdd VDD 0 {vdd}
Ven ENS 0 pulse(0 {vdd} 100n 100p 100p 2u 4u)
Ren ENS EN 50
Vrefp REFPS 0 0.9
Rrefp REFPS VREFP 10
Vrefn REFNS 0 0.3
Rrefn REFNS VREFN 10
Xdiv VDD 0 EN VREFP VREFN VCM fp_refdiv

* BIAS WITH BOTH OTAS AS LOAD
Xbias VDD 0 EN IB1 IB2 fp_bias
Vm1 IBO1 IB1 0
Vm2 IBO2 IB2 0
Xota1 VDD 0 EN IBO1 VCM VCM VCM OUTP1 OUTN1 fp_ota1
Xota2 VDD 0 EN IBO2 VCM VCM VCM OUTP2 OUTN2 fp_ota
CLP1 OUTP1 0 100f
CLN1 OUTN1 0 100f
CLP2 OUTP2 0 100f
CLN2 OUTN2 0 100f

.control
set num_threads=1
save EN VCM i(Vm1) i(Vm2) i(Vdd)
tran 0.1n 1.1u

* FINAL VALUE AND EDGE
meas tran ib1_final avg i(Vm1) from=1.0u to=1.1u
meas tran ib2_final avg i(Vm2) from=1.0u to=1.1u
meas tran ib1_off avg i(Vm1) from=0 to=90n
meas tran vcm_final avg v(VCM) from=1.0u to=1.1u
let en_half = 0.5*vecmax(v(EN))
meas tran t_en when v(EN)=en_half rise=1
let ib1_final_ua = ib1_final*1e6
let ib2_final_ua = ib2_final*1e6
let ib_off_ua = ib1_off*1e6

* LAST TIME EITHER LINE IS OUTSIDE 5 PERCENT
let out1 = abs(i(Vm1)/ib1_final - 1) gt 0.05
let out2 = abs(i(Vm2)/ib2_final - 1) gt 0.05
let outside = (out1 + out2) gt 0
let t_last = vecmax(time*outside)
let settle_ns = (t_last - t_en)*1e9

* A bias that never started, or was not off before EN, fails the row.
if (ib1_final lt 2u) or (ib2_final lt 2u) or (abs(ib1_off) gt 0.1u)
  let settle_ns = 1e4
end
print ib_off_ua ib1_final_ua ib2_final_ua settle_ns
.endc
.end
