* First gm/ID sweep of sg13_lv_nmos
.lib cornerMOSlv.lib mos_tt
.param lch=0.13u
XM1 d g 0 0 sg13_lv_nmos w=10u l={lch} ng=1
vd d 0 0.5
vg g 0 0.5

.control
option numdgt=5
foreach len 0.13u 0.5u
  alterparam lch=$len
  reset
  echo "L = $len, VDS = 0.5 V, W = 10 um"
  dc vg 0.35 0.6 0.025
  let id = -i(vd)
  let gm_id = deriv(id) / id
  let id_w_ua_um = id / 10 * 1e6
  print v(g) gm_id id_w_ua_um
end
.endc
.end
