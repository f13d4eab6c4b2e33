rx_frontend operating point: saturation margin of every saturated device, rx_buffer as load
* device parameters exist only in the schematic, so this bench runs with --schematic. the extraction is
* capacitance only, so the drawn core has the same operating point.

vdd vdd 0 {vdd}
vmeas vdd vdd_ca 0
iref vdd iref 5u
xbias vdd 0 iref ib_ca ib_buf ib_int ib_cana ib_canb vcm vmid rx_bias

* electrodes: line resistance and capacitance, pad, pin bias
va sa 0 dc 0 ac 0
vb sb 0 dc 0 ac 0
rla sa rx_a 3k
rlb sb rx_b 3k
cla rx_a 0 1n
clb rx_b 0 1n
cpa rx_a 0 1p
cpb rx_b 0 1p

* common-mode excitation in series with the vcm pin
vcmx vcm vcm_ca dc 0 ac 0
x1 vdd_ca 0 rx_a rx_b ca_a ca_b vcm_ca ib_ca rx_frontend

* differential excitation into the outputs
iia 0 ca_a dc 0 ac 0
iib 0 ca_b dc 0 ac 0

xbuffer vdd 0 ca_a ca_b buf_a buf_b vcm ib_buf rx_buffer

* integrator input network into a virtual ground at vcm, as in rx_integrator at lead setting 1 (200 fF)
xrinta buf_a ia 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleada buf_a la 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleada la ia sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
vgnda ia vcm 0
xrintb buf_b ib 0 sky130_fd_pr__res_high_po w=0.35 l=410
xrleadb buf_b lb 0 sky130_fd_pr__res_high_po w=0.35 l=599
xcleadb lb ib sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
vgndb ib vcm 0

.control
set noglob
op
* saturation margin of every saturated device in the amplifier
set pvds = "[vds]"
set pvdsat = "[vdsat]"
set pid = "[id]"
set pgm = "[gm]"
let margin = 10
set worst = none
foreach dev xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 xm10.msky130_fd_pr__pfet_01v8_lvt xm11.msky130_fd_pr__pfet_01v8_lvt xm12.msky130_fd_pr__pfet_01v8_lvt xm13.msky130_fd_pr__pfet_01v8_lvt xm14.msky130_fd_pr__pfet_01v8_lvt xm15.msky130_fd_pr__pfet_01v8_lvt xm16.msky130_fd_pr__pfet_01v8_lvt xm17.msky130_fd_pr__nfet_01v8 xm18.msky130_fd_pr__nfet_01v8 xm19.msky130_fd_pr__nfet_01v8 xm21.msky130_fd_pr__pfet_01v8_lvt xm22.msky130_fd_pr__nfet_01v8 xm23.msky130_fd_pr__pfet_01v8_lvt xm24.msky130_fd_pr__nfet_01v8 xm25.msky130_fd_pr__pfet_01v8_lvt xm26.msky130_fd_pr__nfet_01v8 xm27.msky130_fd_pr__nfet_01v8
  let vds = abs(@m.x1.$dev$pvds)
  let vdsat = abs(@m.x1.$dev$pvdsat)
  let m = vds - vdsat
  let id = @m.x1.$dev$pid
  let gmd = @m.x1.$dev$pgm
  echo "$dev vds=$&vds vdsat=$&vdsat id=$&id gm=$&gmd"
  if m < margin
    let margin = m
    set worst = $dev
  end
end
let margin_mv = margin * 1e3
echo "worst saturation margin in $worst"
echo "margin_mv = $&margin_mv"
.endc
.end
