csa operating point scratch
.include $ROOT/benches/supply.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/frontend.inc
vlo   lo    0 0
vhi   hi    0 {vdd}
xb1   csarst  lo   vddb 0 sg13g2_buf_1
xb2   pdhrst  hi vddb 0 sg13g2_buf_1
xb3   pdhhold lo vddb 0 sg13g2_buf_1
xb4   inj     lo vddb 0 sg13g2_buf_1
xb5   tprst   hi vddb 0 sg13g2_buf_1
.control
op
let vin = v(in)
let vout = v(out)
let vgf = v(xcsa.vgf)
let vnw = v(xcsa.nw)
let fold = v(xcsa.xcore.fold)
let ss = v(xcsa.xcore.ss)
let pbdrop = (v(xcsa.xbias.pbd) - v(xcsa.pb))*1000
let pbd = v(xcsa.xbias.pbd)
echo "pbd = $&pbd"
echo "pb_drop_mv = $&pbdrop"
let sgdrop = (v(ib_fold) - v(xcsa.sg))*1000
echo "sg_drop_mv = $&sgdrop"
let pl = v(xcsa.xcore.pl)
let cn = v(xcsa.xcore.cn)
echo "ss = $&ss"
echo "pl = $&pl"
echo "cn = $&cn"
let mfvds = (v(in)-v(out))*1000
let mfvsg = v(in)-v(xcsa.vgf)
let sho = v(sho)
let idd = -i(vdd)*1e6
echo "in = $&vin"
echo "out = $&vout"
echo "vgf = $&vgf"
echo "nw = $&vnw"
echo "fold = $&fold"
echo "mf_vds_mv = $&mfvds"
echo "mf_vsg = $&mfvsg"
echo "sho = $&sho"
echo "idd_ua = $&idd"
.endc
.end
