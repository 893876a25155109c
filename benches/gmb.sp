* Nutrad -- bulk-drive factor of sg13_lv_pmos, one device
.param vs=0.6 vrev=0.1 vgs0=-0.3
vs  s 0 {vs}
vb  b 0 {vs+vrev}
vg  g 0 {vs+vgs0}
vd  d 0 0
xm  d g s b sg13_lv_pmos w=10u l=2u ng=1
.control
foreach case 0 1 2
  if $case = 0
    set vr = 0
    set it = 1e-7
    set nm = gmb_gm_0
  end
  if $case = 1
    set vr = 0.1
    set it = 1e-7
    set nm = gmb_gm
  end
  if $case = 2
    set vr = 0.1
    set it = 8e-7
    set nm = gmb_gm_08u
  end
  let vb0 = 0.6 + $vr
  set vb0s = "$&vb0"
  alter vb dc = $vb0s
  dc vg 0 0.6 0.001
  let id = i(vd)
  meas dc vgsol when id=$it cross=1
  let vsg = 0.6 - vgsol
  set vgs = "$&vgsol"
  echo "vsg_{$case}_v = $&vsg"
  alter vg dc = $vgs
  op
  let i0 = i(vd)
  set i0s = "$&i0"
  let vgm = $vgs - 0.001
  set vgms = "$&vgm"
  alter vg dc = $vgms
  op
  let i1 = i(vd)
  set i1s = "$&i1"
  set i1s = "$&i1"
  alter vg dc = $vgs
  let vbm = 0.6 + $vr - 0.001
  set vbms = "$&vbm"
  alter vb dc = $vbms
  op
  let i2 = i(vd)
  let gm = ($i1s - $i0s)/0.001
  let gmb = (i2 - $i0s)/0.001
  let ratio = gmb/gm
  let iovergm = $i0s/gm*1000
  echo "$nm = $&ratio"
  echo "i_over_gm_mv_{$case} = $&iovergm"
end
.endc
.end
