nisrx near tx: a touch on a tx line that crosses next to the pins, against one at the far end
* the host sets the chopper delay for each tx line: three clk cycles for the far end, none for a line
* whose charge reaches cin at once, which would otherwise be integrated in the previous phase.
.param dcm=0 code=0 rate=1 len=0 cal_en=0 votes=0 vdisplay=0 tdisplay=0 near=0 delay=3 lead=2
.include benches/stimulus.spice
xpanel txl vcom rx_a rx_b panel cma=2p cmb={2p-dcm} pos={10-10*near}

.control
let out = vector(4)
let index = 0
foreach place 0 1
  alterparam near=$place
  if $place = 1
    alterparam delay=0
  end
  foreach touch 0 300f
    alterparam dcm=$touch
    reset
    save out_p out_n valid
    tran 10n 30u 0 100n
    meas tran tvalid when v(valid)=0.9 rise=1
    let tread = tvalid + 0.5u
    let vdiff = v(out_p) - v(out_n)
    meas tran vout find vdiff at=$&tread
    let out[index] = vout
    let index = index + 1
  end
end

let far_mv = 1000 * (out[1] - out[0])
let near_mv = 1000 * (out[3] - out[2])
let gain_pct = 100 * near_mv / far_mv
echo "far_mv = $&far_mv"
echo "near_mv = $&near_mv"
echo "gain_pct = $&gain_pct"
.endc
.end
