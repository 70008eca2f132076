"""Measure MOS gate capacitance and switching resistance with ngspice and the kit models (tt, 27 C).

Source of the MOS table in asdrvck/skew.py. Run: `.venv/bin/python tests/cases/skew_measure_mos.py`
(needs ngspice and PDK_ROOT). Gate charge of a W = 10 um device whose gate is ramped 0 -> VDD (S=D=B at
the rest rail) at two lengths gives C = W * (L * c_area + c_width); a W = 10 um minimum-L device held on
discharging (charging) 1 pF from VDD (0) to VDD/2 gives R_eff = t50 / (0.693 * 1 pF); r_sq = R_eff * W / L.
"""
import os
import re
import subprocess
import tempfile
from pathlib import Path

devs=[('lv_nmos','sg13_lv_nmos',1.2,0,[0.13,0.5]),('lv_pmos','sg13_lv_pmos',1.2,1,[0.13,0.5]),
      ('hv_nmos','sg13_hv_nmos',3.3,0,[0.45,1.0]),('hv_pmos','sg13_hv_pmos',3.3,1,[0.4,1.0])]
lines=['* gate charge and switching resistance, tt 27C','.lib cornerMOSlv.lib mos_tt','.lib cornerMOShv.lib mos_tt']
ctl=['.control','tran 1p 2n uic']
for name,model,v,p,Ls in devs:
    for j,L in enumerate(Ls):
        t=f'{name}{j}'
        lines.append(f'Vdd{t} dd{t} 0 {v}')
        if not p:
            lines.append(f'Vg{t} g{t} 0 PWL(0 0 1n {v})')
            lines.append(f'X{t} 0 g{t} 0 0 {model} w=10u l={L}u ng=1 m=1')
            ctl.append(f'let q{t} = integ(-i(Vg{t}))')
        else:
            lines.append(f'Vg{t} g{t} 0 PWL(0 {v} 1n 0)')
            lines.append(f'X{t} dd{t} g{t} dd{t} dd{t} {model} w=10u l={L}u ng=1 m=1')
            ctl.append(f'let q{t} = integ(i(Vg{t}))')
        ctl.append(f'meas tran Q{t} find q{t} at=1n')
    L=Ls[0]; t=name
    if not p:
        lines.append(f'Vr{t} r{t} 0 {v}')
        lines.append(f'XR{t} o{t} r{t} 0 0 {model} w=10u l={L}u ng=1 m=1')
        lines.append(f'C{t} o{t} 0 1p IC={v}')
        ctl.append(f'meas tran T{t} when v(o{t})={v/2} fall=1')
    else:
        lines.append(f'Vr{t} r{t} 0 {v}')
        lines.append(f'XR{t} o{t} 0 r{t} r{t} {model} w=10u l={L}u ng=1 m=1')
        lines.append(f'C{t} o{t} 0 1p IC=0')
        ctl.append(f'meas tran T{t} when v(o{t})={v/2} rise=1')
tmp = Path(tempfile.mkdtemp())
kit = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2'
(tmp / '.spiceinit').write_text((kit / 'libs.tech/ngspice/.spiceinit').read_text())
(tmp / 'm2.sp').write_text('\n'.join(lines+ctl+['.endc','.end'])+'\n')
env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK='ihp-sg13g2')
out=subprocess.run(['ngspice', '-b', 'm2.sp'], capture_output=True, text=True, env=env, cwd=tmp).stdout
vals={m.group(1).lower():float(m.group(2)) for m in re.finditer(r'^(\w+)\s+=\s+(\S+)',out,re.M)}
for name,model,v,p,Ls in devs:
    c=[abs(vals[f'q{name}{j}'])/v*1e15 for j in range(2)]  # fF for W=10
    ca=(c[1]-c[0])/(10*(Ls[1]-Ls[0])); cw=(c[0]-ca*10*Ls[0])/10
    r=vals[f't{name}']/(0.693*1e-12)
    print(f'{name}: C(L={Ls[0]})={c[0]:.2f}fF C(L={Ls[1]})={c[1]:.2f}fF area {ca:.2f} fF/um2 edge {cw:.3f} fF/um; Reff(10/{Ls[0]})={r:.0f} ohm -> {r*10/Ls[0]:.0f} ohm*W/L')
