raktia model: sampler capacitances, transfer, clamp lag and injection
* ------------------------------------------------------------------------------
* sampler.sp    CDS sampler and buffer with its ADC load
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* in stands for v1, which the OTA drives. The phases run through these steps:
*   0 to 2 us    clamp closed, in steps 0.1 V: C2 from the clamp's charge
*   3 us         sample closes
*   5 us         clamp opens: the clamp TG's injection
*   7 us         100 fC into v3: C2 + C_H + C_p
*   9 us         in steps 0.1 V: the sampler's transfer a_s
*   11 us        sample opens: the sample TG's injection
*   13 us        10 fC into v3: C_H and C_p on v3 alone
*   15 us        clamp and sample close
*   17 to 19 us  in ramps as v1 does at +6 nA: the lag through the clamp
*   from 20 us   four frames of 16 us, in which in ramps from 1 us on as v1
*                does at -6, +6, -3 and +3 nA; clamp opens at 3 us and sample
*                at 11 us, and at 12 us in returns to vpre and clamp closes:
*                what the second sample keeps of the buffer's lag
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k
vin     in     0      pwl(0 0.85 0.5u 0.85 0.51u 0.95 2u 0.95 2.01u 0.85
+                         9u 0.85 9.01u 0.95 15u 0.95 15.01u 0.85
+                         17u 0.85 19u 0.775 20u 0.775 20.01u 0.85
+                         21u 0.85 32u 1.2625 32.01u 0.85
+                         37u 0.85 48u 0.4375 48.01u 0.85
+                         53u 0.85 64u 1.05625 64.01u 0.85
+                         69u 0.85 80u 0.64375 80.01u 0.85)
vclamp  clamp  0      pwl(0 {vdd} 5u {vdd} 5.0003u 0 15u 0 15.0003u {vdd}
+                         23u {vdd} 23.0003u 0 32u 0 32.0003u {vdd}
+                         39u {vdd} 39.0003u 0 48u 0 48.0003u {vdd}
+                         55u {vdd} 55.0003u 0 64u 0 64.0003u {vdd}
+                         71u {vdd} 71.0003u 0 80u 0 80.0003u {vdd})
vsample sample 0      pwl(0 0 3u 0 3.0003u {vdd} 11u {vdd} 11.0003u 0 15u 0 15.0003u {vdd}
+                         31u {vdd} 31.0003u 0 36u 0 36.0003u {vdd}
+                         47u {vdd} 47.0003u 0 52u 0 52.0003u {vdd}
+                         63u {vdd} 63.0003u 0 68u 0 68.0003u {vdd}
+                         79u {vdd} 79.0003u 0)
icharge 0      v3     pwl(0 0 7u 0 7.001u 100n 8u 100n 8.001u 0
+                         13u 0 13.001u 10n 14u 10n 14.001u 0)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* rst_n is high, so the bias filter's bypass stays open
xbias ibias vdd vbn vdd 0 bias_tree
xcds  in v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 buffer
cadc  out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear
.control
set num_threads=1
tran 1n 83.6u 0 5n
write sampler.raw v(v3) v(out) v(in) v(vcs) i(vclsrc)
.endc
.end
