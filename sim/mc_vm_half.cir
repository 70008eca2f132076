* mc_vm_half: one half of the vm_driver lane (paper 000 Fig. 4: A_P = vm_ea_p, A_N = vm_ea, M_P / M_N = vm_slice, R =
* 1 k feedback from V_O to V_A), with an input offset V_off injected between the two error amplifiers: A_N's V_C
* input at V_C + V_off / 2, A_P's at V_C - V_off / 2 (V_C = VDDIO / 2, ideal). Run by asdrvck/mc.py (half_sweep):
* setup.inc holds the .lib sections, the bias subcircuit vmbias (as sim/proof_vm_dc.spice), .csparam nsamp / seed,
* and the three cells: the Magic R+C netlists (alpha = 0.1 as built) or the schematic cells with the split factor
* alpha = M5 / M3 of both amplifiers changed at constant M_N / M3 (eq. 7: I_q = alpha beta I_B / 2 stays).
* The output drives 45 ohm + 50 ohm to V_C (termination and line). Quiescent current I_q: the mean of the slice's
* VDDIO and VSSIO currents (their difference is the output current), no input current.
*   nsamp = 0: DC sweep V_off = -50 .. +50 mV (nominal models): lines "HALF <voff> <iq> <vout>"
*   nsamp > 0: Monte Carlo (mismatch sections) at V_off = 0: "MC k iq=... vout=..."
.include setup.inc
.options klu
VDD VDDIO 0 {vio}
VDL VDD 0 1.2
VC VC 0 {vio/2}
VOFF VOFF 0 0
EN VCN VC VOFF 0 0.5
EP VCP VC VOFF 0 -0.5
XB VBP VBN VDDIO vmbias
XEAP VDDIO 0 VDD 0 GP VA VCP VBN vm_ea_p
XEAN VDDIO 0 VDD 0 GN VA VCN VBP vm_ea
VSP VDDIO VDDS 0
VSN VSSS 0 0
XSL VDDS VSSS VDD 0 OUT GP GN vm_slice
RFB VA OUT 1k
RT OUT PAD 45
RL PAD VC 50
.control
if nsamp > 0
  setseed $&seed
  let k = 0
  while k < nsamp
    mc_source
    op
    let x = (i(VSP) + i(VSN))/2
    set iq = "$&x"
    let x = v(out)
    set vo = "$&x"
    echo "MC $&k iq=$iq vout=$vo"
    destroy all
    let k = k + 1
  end
else
  dc VOFF -0.05 0.05 0.0025
  let iq = (i(VSP) + i(VSN))/2
  let n = 0
  while n < length(iq)
    let a = v(voff)[n]
    let b = iq[n]
    let c = v(out)[n]
    echo "HALF $&a $&b $&c"
    let n = n + 1
  end
end
.endc
.end
