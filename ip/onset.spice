.subckt onset VDD VSS PBIAS NBIAS PDH VDDLOK CATHH ANODH DISH RNGH LOWC HIGHC LOWA HIGHA SEG0 SEG1 SEG2 SEG3 DISEN

* INTERLOCK
XMP1 VDDLOKB VDDLOK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN1 VDDLOKB VDDLOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP2 READY_P1 DISH VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP3 READY_P2 PDH READY_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP4 READY VDDLOKB READY_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN2 READY DISH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN3 READY PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN4 READY VDDLOKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMP5 CATHB CATHH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN5 CATHB CATHH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP6 ANODB ANODH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN6 ANODB ANODH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP7 ENCB CATHH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP8 ENCB ANODB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP9 ENCB READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMN7 ENCB CATHH ENCB_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN8 ENCB_N1 ANODB ENCB_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN9 ENCB_N2 READY VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMP10 ENC ENCB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN10 ENC ENCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter
XMP11 ENAB ANODH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP12 ENAB CATHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP13 ENAB READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMN11 ENAB ANODH ENAB_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN12 ENAB_N1 CATHB ENAB_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN13 ENAB_N2 READY VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMP14 ENA ENAB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN14 ENA ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter

* PHASE LATCH
* The latch may change only while the chain is idle, so a phase that is
* commanded during the turn-off of the other one waits for it to finish.
XMP15 IDLE_P1 GO VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ NOR2
XMP16 IDLE LOW IDLE_P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ NOR2
XMN15 IDLE GO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR2
XMN16 IDLE LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR2
XMP17 SETB ENC VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP18 SETB IDLE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN17 SETB ENC SETB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN18 SETB_N1 IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP19 RESETB ENA VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP20 RESETB IDLE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN19 RESETB ENA RESETB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN20 RESETB_N1 IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP21 SEL SETB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP22 SEL SELB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN21 SEL SETB SEL_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN22 SEL_N1 SELB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP23 SELB RESETB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP24 SELB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN23 SELB RESETB SELB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN24 SELB_N1 SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP25 GOCB ENC VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP26 GOCB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN25 GOCB ENC GOCB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN26 GOCB_N1 SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP27 GOAB ENA VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP28 GOAB SELB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN27 GOAB ENA GOAB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN28 GOAB_N1 SELB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP29 GO GOCB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP30 GO GOAB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN29 GO GOCB GO_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN30 GO_N1 GOAB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP31 GOB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN31 GOB GO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter

* TURN-ON CHAIN
XMP32 STEP1_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP33 STEP1 GOB STEP1_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN32 STEP1 GOB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC1 STEP1 VSS cap_cmim w=26u l=28u $ one step
XMP34 STEP1B STEP1 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN33 STEP1B STEP1 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP35 STEP2_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP36 STEP2 STEP1B STEP2_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN34 STEP2 STEP1B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC2 STEP2 VSS cap_cmim w=26u l=28u $ one step
XMP37 STEP2B STEP2 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN35 STEP2B STEP2 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP38 WAIT_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP39 WAIT STEP2B WAIT_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN36 WAIT STEP2B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC3 WAIT VSS cap_cmim w=70u l=73u $ covers the high-side ramp, about 2 us
XMP40 WAITB WAIT VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN37 WAITB WAIT VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP41 STEP4_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP42 STEP4 WAITB STEP4_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN38 STEP4 WAITB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC4 STEP4 VSS cap_cmim w=26u l=28u $ one step
XMP43 STEP4B STEP4 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN39 STEP4B STEP4 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP44 STEP5_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP45 STEP5 STEP4B STEP5_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN40 STEP5 STEP4B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC5 STEP5 VSS cap_cmim w=26u l=28u $ one step
XMP46 STEP5B STEP5 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN41 STEP5B STEP5 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp

* TURN-OFF CHAIN
XMP47 HOLDH STEP2B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ fast set
XMN42 HOLDH STEP2B HOLDH_S VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ cell switch
XMN43 HOLDH_S NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ ref unit, 5 uA discharge current
XMN44 HOLDH PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ power-down clamp, NBIAS is off then
XC6 HOLDH VSS cap_cmim w=21u l=23u $ one step, trips nearer VSS than VDD
XMP48 HIGHB HOLDH VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN45 HIGHB HOLDH VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP49 HOLDL HIGHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ fast set
XMN46 HOLDL HIGHB HOLDL_S VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ cell switch
XMN47 HOLDL_S NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ ref unit, 5 uA discharge current
XMN48 HOLDL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ power-down clamp, NBIAS is off then
XC7 HOLDL VSS cap_cmim w=21u l=23u $ one step, trips nearer VSS than VDD
XMP50 HOLDLB HOLDL VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN49 HOLDLB HOLDL VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMP51 LOW STEP1B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP52 LOW HOLDLB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN50 LOW STEP1B LOW_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN51 LOW_N1 HOLDLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMP53 LOWB LOW VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ logic inverter
XMN52 LOWB LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic inverter

* BRIDGE OUTPUTS
XMP54 LOWC_P1 LOWB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP55 LOWC_P2 SELB LOWC_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP56 LOWC PDH LOWC_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN53 LOWC LOWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN54 LOWC SELB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN55 LOWC PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMP57 HIGHC_P1 HIGHB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP58 HIGHC_P2 SELB HIGHC_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP59 HIGHC PDH HIGHC_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN56 HIGHC HIGHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN57 HIGHC SELB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN58 HIGHC PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMP60 LOWA_P1 LOWB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP61 LOWA_P2 SEL LOWA_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP62 LOWA PDH LOWA_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN59 LOWA LOWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN60 LOWA SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN61 LOWA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMP63 HIGHA_P1 HIGHB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP64 HIGHA_P2 SEL HIGHA_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP65 HIGHA PDH HIGHA_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN62 HIGHA HIGHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN63 HIGHA SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN64 HIGHA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3

* SEGMENT OUTPUTS
XMP66 RANGEB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMP67 RANGEB RNGH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND2
XMN65 RANGEB GO RANGEB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
XMN66 RANGEB_N1 RNGH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NAND2
* SEG0 follows the low side, so the first unit stays on until the low switch opens.
* The sink then pulls the high electrode down through the tissue once the high side is
* open, and both electrodes end each phase near VSS instead of floating up to VDD, from
* where the discharge switches would yank them down through the Miller capacitors.
XMP68 SEG0_P1 LOWB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR2
XMP70 SEG0 PDH SEG0_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR2
XMN67 SEG0 LOWB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR2
XMN69 SEG0 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR2
XMP71 SEG1_P1 WAITB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP72 SEG1_P2 RANGEB SEG1_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP73 SEG1 PDH SEG1_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMN70 SEG1 WAITB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN71 SEG1 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN72 SEG1 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMP74 SEG2_P1 STEP4B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP75 SEG2_P2 RANGEB SEG2_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP76 SEG2 PDH SEG2_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMN73 SEG2 STEP4B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN74 SEG2 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN75 SEG2 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMP77 SEG3_P1 STEP5B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP78 SEG3_P2 RANGEB SEG3_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMP79 SEG3 PDH SEG3_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR3
XMN76 SEG3 STEP5B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN77 SEG3 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3
XMN78 SEG3 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ NOR3

* DISCHARGE ENABLE
* Static logic only, because PBIAS and NBIAS are off during discharge.
XMP80 OPEN_P1 LOWC VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR4
XMP81 OPEN_P2 HIGHC OPEN_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR4
XMP82 OPEN_P3 LOWA OPEN_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR4
XMP83 OPEN HIGHA OPEN_P3 VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ NOR4
XMN79 OPEN LOWC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR4
XMN80 OPEN HIGHC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR4
XMN81 OPEN LOWA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR4
XMN82 OPEN HIGHA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR4
XMP84 DISX DISH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP85 DISX VDDLOK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMP86 DISX OPEN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NAND3
XMN83 DISX DISH DISX_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN84 DISX_N1 VDDLOK DISX_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMN85 DISX_N2 OPEN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ NAND3
XMP87 DISEN_P1 DISX VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP88 DISEN_P2 CATHH DISEN_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMP89 DISEN ANODH DISEN_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1 $ NOR3
XMN86 DISEN DISX VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN87 DISEN CATHH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3
XMN88 DISEN ANODH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ NOR3

* WIRE LOAD
* Estimates for the nets that run along the chain
CwGO GO VSS 30f
CwGOB GOB VSS 30f
CwSEL SEL VSS 30f
CwSELB SELB VSS 30f
CwPDH PDH VSS 50f
CwPBIAS PBIAS VSS 50f
CwNBIAS NBIAS VSS 30f
CwRANGEB RANGEB VSS 40f

.ends onset
