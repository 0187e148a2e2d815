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
set where = "none"
foreach code 0 1 127 128 254 255
  alter ipd dc = ($code + 0.5) * 39.0625e-9
  op
  let vc1 = v(xdut.vc1)
  let omin1 = v(xdut.xcore.xcell1.omin)
  echo "vc1_$code = $&vc1"
  echo "omin1_$code = $&omin1"

  * cell 1
  let margin = abs(@m.xdut.xcore.xref1.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xref1.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c1_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xcore.xref1.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xref1.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c1_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, ref_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xmirror1.xm2t.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror1.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c1_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, mirror_out, code $code"
  end
  let margin = @m.xdut.xcore.xmirror1.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror1.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c1_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell1.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c1_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, steer_p, code $code"
  end
  let margin = @m.xdut.xcore.xcell1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcell1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c1_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell1.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell1.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c1_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell1.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell1.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c1_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell1.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell1.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c1_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, output_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xcell1.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell1.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c1_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, follower_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell1.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell1.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c1_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, standing_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell1.xmkoc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell1.xmkoc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c1_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, standing_out, code $code"
  end
  let margin = v(xdut.xcore.xcell1.omin) - v(xdut.vc1)
  echo "margin_c1_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 1, omin_vc, code $code"
  end

  * cell 2
  let margin = abs(@m.xdut.xcore.xref2.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xref2.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c2_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xcore.xref2.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xref2.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c2_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, ref_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xmirror2.xm2t.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror2.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c2_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, mirror_out, code $code"
  end
  let margin = @m.xdut.xcore.xmirror2.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror2.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c2_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell2.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell2.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c2_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, steer_p, code $code"
  end
  let margin = @m.xdut.xcore.xcell2.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcell2.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c2_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell2.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell2.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c2_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell2.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell2.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c2_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell2.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell2.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c2_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, output_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xcell2.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell2.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c2_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, follower_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell2.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell2.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c2_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, standing_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell2.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell2.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c2_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, standing_out, code $code"
  end
  let margin = v(xdut.xcore.xcell2.omin) - v(xdut.vc2)
  echo "margin_c2_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 2, omin_vc, code $code"
  end

  * cell 3
  let margin = abs(@m.xdut.xcore.xref3.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xref3.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c3_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xcore.xref3.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xref3.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c3_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, ref_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xmirror3.xm2t.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror3.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c3_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, mirror_out, code $code"
  end
  let margin = @m.xdut.xcore.xmirror3.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmirror3.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c3_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell3.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell3.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c3_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, steer_p, code $code"
  end
  let margin = @m.xdut.xcore.xcell3.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcell3.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c3_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell3.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell3.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c3_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell3.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcell3.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c3_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcore.xcell3.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcell3.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c3_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, output_cascode, code $code"
  end
  let margin = @m.xdut.xcore.xcell3.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell3.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c3_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, follower_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell3.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell3.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c3_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, standing_sink, code $code"
  end
  let margin = @m.xdut.xcore.xcell3.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xcell3.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c3_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, standing_out, code $code"
  end
  let margin = v(xdut.xcore.xcell3.omin) - v(xdut.vc3)
  echo "margin_c3_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 3, omin_vc, code $code"
  end

  * cell 4
  let margin = abs(@m.xdut.xref4.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref4.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c4_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xref4.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref4.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c4_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, ref_cascode, code $code"
  end
  let margin = @m.xdut.xmirror4.xm2t.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror4.xm2t.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c4_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, mirror_out, code $code"
  end
  let margin = @m.xdut.xmirror4.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror4.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c4_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcell4.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell4.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c4_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, steer_p, code $code"
  end
  let margin = @m.xdut.xcell4.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell4.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c4_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcell4.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell4.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c4_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell4.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell4.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c4_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell4.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell4.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c4_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, output_cascode, code $code"
  end
  let margin = @m.xdut.xcell4.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell4.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c4_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, follower_sink, code $code"
  end
  let margin = @m.xdut.xcell4.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell4.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c4_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, standing_sink, code $code"
  end
  let margin = @m.xdut.xcell4.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell4.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c4_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, standing_out, code $code"
  end
  let margin = v(xdut.xcell4.omin) - v(xdut.vc4)
  echo "margin_c4_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 4, omin_vc, code $code"
  end

  * cell 5
  let margin = abs(@m.xdut.xref5.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref5.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c5_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xref5.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref5.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c5_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, ref_cascode, code $code"
  end
  let margin = @m.xdut.xmirror5.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror5.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c5_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, mirror_out, code $code"
  end
  let margin = @m.xdut.xmirror5.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror5.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c5_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcell5.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell5.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c5_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, steer_p, code $code"
  end
  let margin = @m.xdut.xcell5.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell5.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c5_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcell5.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell5.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c5_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell5.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell5.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c5_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell5.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell5.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c5_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, output_cascode, code $code"
  end
  let margin = @m.xdut.xcell5.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell5.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c5_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, follower_sink, code $code"
  end
  let margin = @m.xdut.xcell5.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell5.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c5_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, standing_sink, code $code"
  end
  let margin = @m.xdut.xcell5.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell5.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c5_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, standing_out, code $code"
  end
  let margin = v(xdut.xcell5.omin) - v(xdut.vc5)
  echo "margin_c5_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 5, omin_vc, code $code"
  end

  * cell 6
  let margin = abs(@m.xdut.xref6.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref6.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c6_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xref6.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref6.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c6_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, ref_cascode, code $code"
  end
  let margin = @m.xdut.xmirror6.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror6.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c6_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, mirror_out, code $code"
  end
  let margin = @m.xdut.xmirror6.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror6.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c6_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcell6.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell6.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c6_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, steer_p, code $code"
  end
  let margin = @m.xdut.xcell6.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell6.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c6_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcell6.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell6.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c6_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell6.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell6.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c6_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell6.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell6.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c6_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, output_cascode, code $code"
  end
  let margin = @m.xdut.xcell6.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell6.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c6_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, follower_sink, code $code"
  end
  let margin = @m.xdut.xcell6.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell6.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c6_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, standing_sink, code $code"
  end
  let margin = @m.xdut.xcell6.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell6.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c6_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, standing_out, code $code"
  end
  let margin = v(xdut.xcell6.omin) - v(xdut.vc6)
  echo "margin_c6_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 6, omin_vc, code $code"
  end

  * cell 7
  let margin = abs(@m.xdut.xref7.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref7.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c7_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xref7.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref7.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c7_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, ref_cascode, code $code"
  end
  let margin = @m.xdut.xmirror7.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror7.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c7_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, mirror_out, code $code"
  end
  let margin = @m.xdut.xmirror7.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror7.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c7_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcell7.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell7.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c7_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, steer_p, code $code"
  end
  let margin = @m.xdut.xcell7.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell7.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c7_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcell7.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell7.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c7_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell7.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell7.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c7_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell7.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell7.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c7_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, output_cascode, code $code"
  end
  let margin = @m.xdut.xcell7.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell7.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c7_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, follower_sink, code $code"
  end
  let margin = @m.xdut.xcell7.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell7.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c7_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, standing_sink, code $code"
  end
  let margin = @m.xdut.xcell7.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell7.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c7_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, standing_out, code $code"
  end
  let margin = v(xdut.xcell7.omin) - v(xdut.vc7)
  echo "margin_c7_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 7, omin_vc, code $code"
  end

  * cell 8
  let margin = abs(@m.xdut.xref8.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xref8.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c8_ref_unit_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, ref_unit, code $code"
  end
  let margin = abs(@m.xdut.xref8.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xref8.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c8_ref_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, ref_cascode, code $code"
  end
  let margin = @m.xdut.xmirror8.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror8.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c8_mirror_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, mirror_out, code $code"
  end
  let margin = @m.xdut.xmirror8.xmc2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmirror8.xmc2.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c8_mirror_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, mirror_cascode, code $code"
  end
  let margin = abs(@m.xdut.xcell8.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell8.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c8_steer_p_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, steer_p, code $code"
  end
  let margin = @m.xdut.xcell8.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcell8.xmsn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "margin_c8_steer_n_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, steer_n, code $code"
  end
  let margin = abs(@m.xdut.xcell8.xmd1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell8.xmd1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c8_diode_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, diode_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell8.xmo1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcell8.xmo1b.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_c8_output_drain_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, output_drain, code $code"
  end
  let margin = abs(@m.xdut.xcell8.xmq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcell8.xmq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_c8_output_cascode_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, output_cascode, code $code"
  end
  let margin = @m.xdut.xcell8.xmfs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell8.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c8_follower_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, follower_sink, code $code"
  end
  let margin = @m.xdut.xcell8.xmkdc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell8.xmkdc.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c8_standing_sink_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, standing_sink, code $code"
  end
  let margin = @m.xdut.xcell8.xmko.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcell8.xmko.msky130_fd_pr__nfet_01v8[vdsat]
  echo "margin_c8_standing_out_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, standing_out, code $code"
  end
  let margin = v(xdut.xcell8.omin) - v(xdut.vc8)
  echo "margin_c8_omin_vc_$code = $&margin"
  if margin < lowest
    let lowest = margin
    set where = "cell 8, omin_vc, code $code"
  end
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
