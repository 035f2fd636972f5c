* ----------------------------------------------------------------------------
* klovan_core.sp: negative Dickson core, clamp, divider and string
* ----------------------------------------------------------------------------

.subckt klovan_core c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 vss

* ----------------------------------------------------------------------------
* Pump stages
* ----------------------------------------------------------------------------

* flying capacitors, top plate on the pumped node
XC1 n1 c1 cap_cmim w=141u l=141u                 $ 30 pF: 44 kOhm output resistance at 1.5 MHz
XC2 n2 c2 cap_cmim w=141u l=141u                 $ 30 pF

* diode-connected transfer devices, n-wells at vss
XD1 n1 vss vss vss sg13_hv_pmos w=20u l=0.5u ng=4 $ wide for low drop at the transfer peak
XD2 n2 n1 n1 vss sg13_hv_pmos w=20u l=0.5u ng=4
XD3 out n2 n2 vss sg13_hv_pmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Output clamp, gate on the other channel's output
* ----------------------------------------------------------------------------

XCL out other vss vss sg13_hv_pmos w=4u l=2u   $ about 20 kOhm at 1.6 V of gate drive, sized on the swap at ss_cold and ss_hot

* ----------------------------------------------------------------------------
* Feedback divider, 3 units above the tap and 11 below
* ----------------------------------------------------------------------------

* Every unit is the same rhigh device, because the kit draws rhigh mismatch
* with a non-zero mean that only equal units cancel. The divider stays on
* vref in power-down, so no node of it follows the output below 0 V.
XF1  vref f1   vss rhigh w=0.5u l=290u           $ 860 kOhm unit, 12 MOhm string
XF2  f1   f2   vss rhigh w=0.5u l=290u
XF3  f2   tap  vss rhigh w=0.5u l=290u
XF4  tap  f4   vss rhigh w=0.5u l=290u
XF5  f4   f5   vss rhigh w=0.5u l=290u
XF6  f5   f6   vss rhigh w=0.5u l=290u
XF7  f6   f7   vss rhigh w=0.5u l=290u
XF8  f7   f8   vss rhigh w=0.5u l=290u
XF9  f8   f9   vss rhigh w=0.5u l=290u
XF10 f9   f10  vss rhigh w=0.5u l=290u
XF11 f10  f11  vss rhigh w=0.5u l=290u
XF12 f11  f12  vss rhigh w=0.5u l=290u
XF13 f12  f13  vss rhigh w=0.5u l=290u
XF14 f13  out  vss rhigh w=0.5u l=290u

* The amplifier's input pair loads the 2 MOhm tap with about 0.5 pF, a pole
* near 140 kHz. A small capacitor across the lower eleven units cancels it.
XCF  tap  out cap_cmim w=14u l=14u               $ 0.3 pF

* ----------------------------------------------------------------------------
* Reference string, 18:1:1:18 units, switched by on
* ----------------------------------------------------------------------------

* 80 kOhm units, 3 MOhm in all. The string must settle within the amplifier's
* start hold, so it is ten times lower in value than the divider.
XSW  vref on stop vss sg13_hv_nmos w=20u l=0.5u   $ about 1 kOhm, 0.4 mV drop, 1 mV at the output
XS1  stop s1  vss rhigh w=2u l=116u             $ 230 um2 a unit, 8800 um2 in all
XS2  s1   s2  vss rhigh w=2u l=116u
XS3  s2   s3  vss rhigh w=2u l=116u
XS4  s3   s4  vss rhigh w=2u l=116u
XS5  s4   s5  vss rhigh w=2u l=116u
XS6  s5   s6  vss rhigh w=2u l=116u
XS7  s6   s7  vss rhigh w=2u l=116u
XS8  s7   s8  vss rhigh w=2u l=116u
XS9  s8   s9  vss rhigh w=2u l=116u
XS10 s9   s10 vss rhigh w=2u l=116u
XS11 s10  s11 vss rhigh w=2u l=116u
XS12 s11  s12 vss rhigh w=2u l=116u
XS13 s12  s13 vss rhigh w=2u l=116u
XS14 s13  s14 vss rhigh w=2u l=116u
XS15 s14  s15 vss rhigh w=2u l=116u
XS16 s15  s16 vss rhigh w=2u l=116u
XS17 s16  s17 vss rhigh w=2u l=116u
XS18 s17  thr_hi vss rhigh w=2u l=116u
XS19 thr_hi ref06 vss rhigh w=2u l=116u
XS20 ref06 thr_lo vss rhigh w=2u l=116u
XS21 thr_lo s21 vss rhigh w=2u l=116u
XS22 s21  s22 vss rhigh w=2u l=116u
XS23 s22  s23 vss rhigh w=2u l=116u
XS24 s23  s24 vss rhigh w=2u l=116u
XS25 s24  s25 vss rhigh w=2u l=116u
XS26 s25  s26 vss rhigh w=2u l=116u
XS27 s26  s27 vss rhigh w=2u l=116u
XS28 s27  s28 vss rhigh w=2u l=116u
XS29 s28  s29 vss rhigh w=2u l=116u
XS30 s29  s30 vss rhigh w=2u l=116u
XS31 s30  s31 vss rhigh w=2u l=116u
XS32 s31  s32 vss rhigh w=2u l=116u
XS33 s32  s33 vss rhigh w=2u l=116u
XS34 s33  s34 vss rhigh w=2u l=116u
XS35 s34  s35 vss rhigh w=2u l=116u
XS36 s35  s36 vss rhigh w=2u l=116u
XS37 s36  s37 vss rhigh w=2u l=116u
XS38 s37  vss vss rhigh w=2u l=116u

.ends klovan_core
