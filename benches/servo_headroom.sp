* rajvga DC servo headroom
.include rajvga.spice
.include benches/pins.spice

* quiet input at its common mode, 1 kOhm a side
Vcm cm 0 0.75
XRinp cm inp 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
XRinn cm inn 0 sky130_fd_pr__res_high_po w=0.69 l=1.0
Vvc vc_s 0 {vcref}

X1 vdd 0 inp inn outp outn vc vcref ibias ic tm tpad rajvga

* the corner's temperature as a voltage, for U_T; it touches no node of the IP
Btemp temperature 0 V = temper

.options klu

.control
* every MOS device of each servo by type, as drawn in its cell
set pmos1 = ( xpr1 xpr2 xpr3 xpr4 xpr5 xpn xpb1 xpb2 xpb3 xpb4 xps xpt xsp1 xsp2 xsp3 xsp4 xsp5 xsn1 xsn2 xsn3 xsn4 xsn5 xpq )
set nmos1 = ( xnr xnb xns1 xns2 xns3 xns4 xns5 xns6 xmd1 xmd2 xmd3 xmd4 xmd5 xmd6 xmd7 xmo1 xmo2 xmo3 xmo4 xmo5 xmo6 xmo7 xcr xcp1 xcp2 xcp3 xcn1 xcn2 xcn3 xtp1 xtp2 xtp3 xtn1 xtn2 xtn3 )
set pmos2 = ( xpr1 xpr2 xpr3 xpr4 xpr5 xpb1 xpb2 xpb3 xpb4 xmd1 xmd2 xmd3 xmd4 xmd5 xmd6 xmd7 xmo1 xmo2 xmo3 xmo4 xmo5 xmo6 xmo7 xcr xpn xcp1 xcp2 xcp3 xcn1 xcn2 xcn3 xtp1 xtp2 xtp3 xtn1 xtn2 xtn3 )
set nmos2 = ( xnb xnt1 xnt2 xnt3 xnt4 xnt5 xnt6 xsp1 xsp2 xsp3 xsp4 xsp5 xsp6 xsp7 xsp8 xsp9 xsp10 xsn1 xsn2 xsn3 xsn4 xsn5 xsn6 xsn7 xsn8 xsn9 xsn10 xnn xnq )

* the same less the inner segments of series stacks, which sit in triode below their drain-end segment
set pmos1_stack = ( xpr1 xpr2 xpr3 xpr4 xpr5 xpn xpb1 xps xpt xsp1 xsn1 xpq )
set nmos1_stack = ( xnr xnb xns1 xmd1 xmo1 xcr xcp1 xcp2 xcp3 xcn1 xcn2 xcn3 xtp1 xtp2 xtp3 xtn1 xtn2 xtn3 )
set pmos2_stack = ( xpr1 xpr2 xpr3 xpr4 xpr5 xpb1 xmd1 xmo1 xcr xpn xcp1 xcp2 xcp3 xcn1 xcn2 xcn3 xtp1 xtp2 xtp3 xtn1 xtn2 xtn3 )
set nmos2_stack = ( xnb xnt1 xsp1 xsn1 xnn xnq )

let vref = @vvcref[dc]
let ends = vector(2) * 0.4 - 0.2
let smallest = 1e6
let smallest_ut = 1e6
let stack = 1e6
let stack_ut = 1e6
set worst = none
set worst_ut = none
set worst_stack = none
set worst_stack_ut = none
let k = 0

* operating point at the bottom and the top of the span
while k < 2
  let vset = vref + ends[k]
  alter vvc dc = $&vset
  op
  if k = 0
    set point = bottom
  else
    set point = top
  end

  * BSIM's vdsat reads about 1.5 U_T in weak inversion, where the current needs 4 U_T to saturate
  let ut4 = 4 * 8.617333e-5 * (v(temperature) + 273.15)
  let ut4_mv = ut4 * 1000
  echo "ut4_{$point}_mv = $&ut4_mv"

  foreach servo 1 2
    foreach kind 1 2
      * pick the servo's list of one type
      if $kind = 1
        set model = pfet_01v8
        if $servo = 1
          set devices = ( $pmos1 )
          set stacked = ( $pmos1_stack )
        else
          set devices = ( $pmos2 )
          set stacked = ( $pmos2_stack )
        end
      else
        set model = nfet_01v8
        if $servo = 1
          set devices = ( $nmos1 )
          set stacked = ( $nmos1_stack )
        else
          set devices = ( $nmos2 )
          set stacked = ( $nmos2_stack )
        end
      end

      * margin VDS - VDSAT of every device in mV, magnitudes for PMOS
      foreach device $devices
        let vds = abs(@m.x1.xservo{$servo}.{$device}.msky130_fd_pr__{$model}[vds])
        let vdsat = abs(@m.x1.xservo{$servo}.{$device}.msky130_fd_pr__{$model}[vdsat])
        let margin = (vds - vdsat) * 1000
        let margin_ut = (vds - max(vdsat, ut4)) * 1000
        let vdsat_mv = vdsat * 1000
        echo "servo{$servo}_{$device}_{$point}_vdsat_mv = $&vdsat_mv"
        echo "servo{$servo}_{$device}_{$point}_margin_mv = $&margin"
        if margin < smallest
          let smallest = margin
          set worst = "x1.xservo{$servo}.{$device} at the {$point}"
        end
        if margin_ut < smallest_ut
          let smallest_ut = margin_ut
          set worst_ut = "x1.xservo{$servo}.{$device} at the {$point}"
        end
      end

      * each series stack as one device, judged at its drain-end segment
      foreach device $stacked
        let vds = abs(@m.x1.xservo{$servo}.{$device}.msky130_fd_pr__{$model}[vds])
        let vdsat = abs(@m.x1.xservo{$servo}.{$device}.msky130_fd_pr__{$model}[vdsat])
        let margin = (vds - vdsat) * 1000
        let margin_ut = (vds - max(vdsat, ut4)) * 1000
        if margin < stack
          let stack = margin
          set worst_stack = "x1.xservo{$servo}.{$device} at the {$point}"
        end
        if margin_ut < stack_ut
          let stack_ut = margin_ut
          set worst_stack_ut = "x1.xservo{$servo}.{$device} at the {$point}"
        end
      end
    end
  end
  let k = k + 1
end

* smallest margins of all, and where: every device, then each stack as one device
echo "servo_vds_margin_mv = $&smallest"
echo "servo_vds_margin_device: $worst"
echo "servo_vds_margin_4ut_mv = $&smallest_ut"
echo "servo_vds_margin_4ut_device: $worst_ut"
echo "servo_stack_margin_mv = $&stack"
echo "servo_stack_margin_device: $worst_stack"
echo "servo_stack_margin_4ut_mv = $&stack_ut"
echo "servo_stack_margin_4ut_device: $worst_stack_ut"
.endc
.end
