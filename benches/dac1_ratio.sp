* dac1_ratio: DAC1 alone, I1/Iref at both codes with the selected output at -0.1 V and +0.1 V
* What the bench stands for: REF held at VREF/2 through an ammeter (the bias holds it there), IB
* from a servo that sets Iref to 5 uA (the design value at tt; the bias's own Iref moves with the
* sheet resistance), D and DB from 0/VDD sources through 50 ohm, the outputs held by sources.
* Figures: ratio (I1/Iref, I1 into the selected output) and i_off_ua (into the other), per case;
* ratio_far, the case's ratio farthest from 2 (one value a run, for the mismatch samples).
.include ../spice/dac1.spice
.param vdd=1.8 vref=1.2
.param code=1 vo=-0.1
VDD vdd 0 {vdd}
VDS ds 0 {code*vdd}
RD ds d 50
VDBS dbs 0 {(1-code)*vdd}
RDB dbs db 50
VOP op 0 {vo}
VON on 0 {vo}
* REF at VREF/2 through the ammeter
VREFH refh 0 {vref/2}
VREFM ref refh 0
* servo: Iref at 1e5 V/A against 0.5 V (5 uA); IB rises while Iref is above it
HS hs 0 VREFM 1e5
VT ht 0 0.5
VIB0 ib0 0 {vdd-1.3}
EIB ib ib0 hs ht 1e3
.nodeset v(ib)={vdd-1.3}
X1 vdd 0 d db op on ib ref dac1
.control
set num_threads=1
let far = 2
foreach c 1 0
  foreach v -0.1 0.1
    alterparam code=$c
    alterparam vo=$v
    reset
    op
    if $c = 1
      let ion = i(VOP)
      let ioff = i(VON)*1e6
    else
      let ion = i(VON)
      let ioff = i(VOP)*1e6
    end
    let ratio = ion/i(VREFM)
    let iref = i(VREFM)*1e6
    echo "code $c, outputs at $v V:"
    echo "iref_ua = $&iref"
    echo "ratio = $&ratio"
    echo "i_off_ua = $&ioff"
    if abs(ratio - 2) gt abs(far - 2)
      let far = ratio
    end
  end
end
echo "ratio_far = $&far"
.endc
.end
