* op: saturation margins of every cell at six codes
.include spice/inufold.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
xreference iref 0 reference_source
xloads d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bit_loads
cpd vdd iin 1p
ipd vdd iin 0
xdut iin iref d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 inufold

.control
let lowest = 10
foreach code 0 1 127 128 254 255
  alter ipd dc = ($code + 0.5) * 39.0625e-9
  op
  foreach k 1 2 3 4 5 6 7 8
    let ref_unit = abs(@m.xdut.xref$k.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref$k.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
    let ref_cascode = abs(@m.xdut.xref$k.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref$k.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
    let mirror_out = @m.xdut.xmirror$k.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror$k.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
    let mirror_cascode = @m.xdut.xmirror$k.xmc2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror$k.xmc2a.msky130_fd_pr__nfet_01v8[vdsat]
    let steer_p = abs(@m.xdut.xcell$k.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell$k.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let steer_n = @m.xdut.xcell$k.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell$k.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let omin_vc = v(xdut.xcell$k.omin) - v(xdut.vc$k)
    let diode_drain = abs(@m.xdut.xcell$k.xmd1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell$k.xmd1.msky130_fd_pr__pfet_01v8[vdsat])
    let output_drain = abs(@m.xdut.xcell$k.xmo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell$k.xmo1.msky130_fd_pr__pfet_01v8[vdsat])
    let output_cascode = abs(@m.xdut.xcell$k.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell$k.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let follower_sink = @m.xdut.xcell$k.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell$k.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
    let standing_sink = @m.xdut.xcell$k.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell$k.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
    let standing_out = @m.xdut.xcell$k.xmkoc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell$k.xmkoc.msky130_fd_pr__nfet_01v8[vdsat]
    foreach name ref_unit ref_cascode mirror_out mirror_cascode steer_p steer_n omin_vc diode_drain output_drain output_cascode follower_sink standing_sink standing_out
      let value = $name
      echo "margin_c$k\_$name\_$code = $&value"
      if value < lowest
        let lowest = value
        set where = "cell $k, $name, code $code"
      end
    end
  end
  let vc1 = v(xdut.vc1)
  let omin1 = v(xdut.xcell1.omin)
  echo "vc1_$code = $&vc1"
  echo "omin1_$code = $&omin1"
end
echo "margin_min_v = $&lowest"
echo "lowest margin at $where"
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbnc = v(xdut.vbnc)
let vbn = v(xdut.vbn)
echo "vbp = $&vbp"
echo "vbpc = $&vbpc"
echo "vbnc = $&vbnc"
echo "vbn = $&vbn"
.endc
.end
