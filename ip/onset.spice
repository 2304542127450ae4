.subckt onset VDD VSS PBIAS NBIAS PDH VDDLOK CATHH ANODH DISH RNGH LOWC HIGHC LOWA HIGHA SEG0 SEG1 SEG2 SEG3 DISEN NRAMP

* INTERLOCK
* VDDLOK inverter
XMP1 VDDLOKB VDDLOK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN1 VDDLOKB VDDLOK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* READY, NOR of DISH, PDH and VDDLOKB
XMP2 READY_P1 DISH VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP3 READY_P2 PDH READY_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP4 READY VDDLOKB READY_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMN2 READY DISH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN3 READY PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN4 READY VDDLOKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* phase inverters
XMP5 CATHB CATHH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN5 CATHB CATHH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP6 ANODB ANODH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN6 ANODB ANODH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* cathodic enable, NAND3
XMP7 ENCB CATHH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP8 ENCB ANODB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP9 ENCB READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN7 ENCB CATHH ENCB_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN8 ENCB_N1 ANODB ENCB_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN9 ENCB_N2 READY VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMP10 ENC ENCB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN10 ENC ENCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* anodic enable, NAND3
XMP11 ENAB ANODH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP12 ENAB CATHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP13 ENAB READY VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN11 ENAB ANODH ENAB_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN12 ENAB_N1 CATHB ENAB_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN13 ENAB_N2 READY VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMP14 ENA ENAB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN14 ENA ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PHASE LATCH
* The latch may change only while the chain and both holds are idle, so a phase that is
* commanded during the turn-off of the other one waits for it to finish.
* IDLE, NOR3
XMP15 IDLE_P1 GO VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP16 IDLE_P2 LOW IDLE_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP100 IDLE HOLDAP IDLE_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMN15 IDLE GO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN16 IDLE LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN100 IDLE HOLDAP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* set and reset, NAND2
XMP17 SETB ENC VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP18 SETB IDLE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN17 SETB ENC SETB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN18 SETB_N1 IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP19 RESETB ENA VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP20 RESETB IDLE VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN19 RESETB ENA RESETB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN20 RESETB_N1 IDLE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* SR latch
XMP21 SEL SETB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP22 SEL SELB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN21 SEL SETB SEL_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN22 SEL_N1 SELB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP23 SELB RESETB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP24 SELB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN23 SELB RESETB SELB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN24 SELB_N1 SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* GO select
XMP25 GOCB ENC VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP26 GOCB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN25 GOCB ENC GOCB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN26 GOCB_N1 SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP27 GOAB ENA VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP28 GOAB SELB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN27 GOAB ENA GOAB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN28 GOAB_N1 SELB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP29 GO GOCB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP30 GO GOAB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN29 GO GOCB GO_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN30 GO_N1 GOAB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP31 GOB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN31 GOB GO VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* TURN-ON CHAIN
* PRE times the precharge of a cathodic phase and the same wait before an anodic one, so
* both phases reach their first unit the same time after their command.
XMP32 PRE_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA charge current
XMP33 PRE GOB PRE_S VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ cell switch
XMN32 PRE GOB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast reset
XC1 PRE VSS cap_cmim w=46u l=46u $ about 0.9 us, both high-side gates on their way down
XMP34 PREB PRE VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1 $ long to limit crowbar on the ramp
XMN33 PREB PRE VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
* The anodic high side closes about 0.1 us before the cathodic one lets go of its electrode.
* In that overlap the held side still carries the first unit, and the tissue takes at most the
* double layer's own current, about a fifth of the phase current, in the phase's direction.
* A later catch finds E1 already floating down with E2, and pulling it back pushes pad charge
* through the tissue on top of the phase current.
XMP35 CAT_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMP36 CAT PREB CAT_S VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN34 CAT PREB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC2 CAT VSS cap_cmim w=18u l=18u $ about 0.2 us
XMP37 CATB CAT VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMN35 CATB CAT VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMP38 STEP1_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMP39 STEP1 CATB STEP1_S VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN36 STEP1 CATB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC3 STEP1 VSS cap_cmim w=26u l=28u $ one step
XMP40 STEP1B STEP1 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMN37 STEP1B STEP1 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMP41 STEP2_S PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMP42 STEP2 STEP1B STEP2_S VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN38 STEP2 STEP1B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC4 STEP2 VSS cap_cmim w=26u l=28u
XMP43 STEP2B STEP2 VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMN39 STEP2B STEP2 VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1

* TURN-OFF HOLDS
* HOLDL keeps the low side and the first unit one step after the command falls, once the
* segments have opened. HOLDA keeps the anodic high side one step more, so it opens while
* nothing pulls its electrode down through the tissue.
XMP47 HOLDL PREB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ fast set
XMN42 HOLDL PREB HOLDL_S VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN43 HOLDL_S NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ ref unit, 5 uA discharge current
XMN44 HOLDL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ power-down clamp, NBIAS is off then
XC6 HOLDL VSS cap_cmim w=21u l=23u $ one step, trips nearer VSS than VDD
XMP48 HOLDLB HOLDL VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMN45 HOLDLB HOLDL VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMP49 HOLDA CATB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN46 HOLDA HOLDLB HOLDA_S VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN47 HOLDA_S NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMN48 HOLDA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XC7 HOLDA VSS cap_cmim w=21u l=23u
XMP50 HOLDAB HOLDA VDD VDD sg13_hv_pmos w=0.45u l=1u ng=1
XMN49 HOLDAB HOLDA VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
XMP125 HOLDAP HOLDAB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN126 HOLDAP HOLDAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* LOW, NAND2 and inverter
XMP51 LOW PREB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP52 LOW HOLDLB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN50 LOW PREB LOW_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN51 LOW_N1 HOLDLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP53 LOWB LOW VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN52 LOWB LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* The low switch closes with the command, under its own high side and ahead of the first
* unit, so SNK rides up with its electrode. Closed at the handover instead, it pulled the
* electrode down by 80 mV in a nanosecond as SNK charged, 80 uA through the tissue.
* LSW, NAND2 and inverter
XMP122 LSW GOB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP123 LSW HOLDLB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN123 LSW GOB LSW_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN124 LSW_N1 HOLDLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP124 LSWB LSW VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN125 LSWB LSW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* HELD HIGH SIDE
* The cathodic high side closes with the precharge and stays closed through the interphase,
* so E2 holds VDD and E1 floats a double-layer voltage below it. It opens at the anodic
* handover or in power-down, never on DIS alone: DISEN waits for it, and in power-down the wide
* pull-up opens it within nanoseconds, before the discharge switches' slow gate turns them on.
* SETHB, NAND2 of GO and SEL
XMP101 SETHB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP102 SETHB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN101 SETHB GO SETHB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN102 SETHB_N1 SEL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* HANDA, NOR2 of PREB and SEL: the anodic handover
XMP103 HANDA_P1 PREB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP104 HANDA SEL HANDA_P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN103 HANDA PREB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN104 HANDA SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* RESHB, NOR2 of HANDA and PDH
XMP105 RESHB_P1 HANDA VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP107 RESHB PDH RESHB_P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN105 RESHB HANDA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN107 RESHB PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* SR latch, reset wins
XMP108 HELD SETHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP109 HELD HELDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN108 HELD SETHB HELD_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN109 HELD_N1 HELDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP110 HELDB RESHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP111 HELDB HELD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN110 HELDB RESHB HELDB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN111 HELDB_N1 HELD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* ANODIC HIGH SIDE
* PRECB, NAND3 of GO, SEL and PREB: the cathodic precharge
XMP112 PRECB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP113 PRECB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP114 PRECB PREB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN112 PRECB GO PRECB_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN113 PRECB_N1 SEL PRECB_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN114 PRECB_N2 PREB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
* ANHB, NAND2 of SELB and HOLDAP: the anodic phase and its hold
XMP115 ANHB SELB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP116 ANHB HOLDAP VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN115 ANHB SELB ANHB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN116 ANHB_N1 HOLDAP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* HIGHAB, AND2 of PRECB and ANHB
XMP117 HIGHAB_N PRECB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP118 HIGHAB_N ANHB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN117 HIGHAB_N PRECB HIGHAB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN118 HIGHAB_N1 ANHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP119 HIGHAB HIGHAB_N VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN119 HIGHAB HIGHAB_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* BRIDGE OUTPUTS
XMP54 LOWC_P1 LSWB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP55 LOWC_P2 SELB LOWC_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP56 LOWC PDH LOWC_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMN53 LOWC LSWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN54 LOWC SELB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN55 LOWC PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP57 HIGHC_P1 HELDB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP59 HIGHC PDH HIGHC_P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN56 HIGHC HELDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN58 HIGHC PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP60 LOWA_P1 LSWB VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP61 LOWA_P2 SEL LOWA_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP62 LOWA PDH LOWA_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMN59 LOWA LSWB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN60 LOWA SEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN61 LOWA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP63 HIGHA_P1 HIGHAB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMP65 HIGHA PDH HIGHA_P1 VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMN62 HIGHA HIGHAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN64 HIGHA PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* SEGMENT OUTPUTS
* RANGEB, NAND2
XMP66 RANGEB GO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP67 RANGEB RNGH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN65 RANGEB GO RANGEB_N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN66 RANGEB_N1 RNGH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* SEG0 follows the low side, so the first unit stays on until the low switch opens.
XMP68 SEG0_P1 LOWB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP70 SEG0 PDH SEG0_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN67 SEG0 LOWB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN69 SEG0 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP71 SEG1_P1 CATB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP72 SEG1_P2 RANGEB SEG1_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP73 SEG1 PDH SEG1_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN70 SEG1 CATB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN71 SEG1 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN72 SEG1 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP74 SEG2_P1 STEP1B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP75 SEG2_P2 RANGEB SEG2_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP76 SEG2 PDH SEG2_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN73 SEG2 STEP1B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN74 SEG2 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN75 SEG2 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP77 SEG3_P1 STEP2B VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP78 SEG3_P2 RANGEB SEG3_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP79 SEG3 PDH SEG3_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN76 SEG3 STEP2B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN77 SEG3 RANGEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN78 SEG3 PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* DISCHARGE ENABLE
* Static logic only, because PBIAS and NBIAS are off during discharge.
* OPEN, NOR4 of the bridge outputs
XMP80 OPEN_P1 LOWC VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP81 OPEN_P2 HIGHC OPEN_P1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP82 OPEN_P3 LOWA OPEN_P2 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMP83 OPEN HIGHA OPEN_P3 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMN79 OPEN LOWC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN80 OPEN HIGHC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN81 OPEN LOWA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN82 OPEN HIGHA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* DISX, NAND3
XMP84 DISX DISH VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP85 DISX VDDLOK VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMP86 DISX OPEN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMN83 DISX DISH DISX_N1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN84 DISX_N1 VDDLOK DISX_N2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMN85 DISX_N2 OPEN VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
* DISEN, NOR3
XMP87 DISEN_P1 DISX VDD VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP88 DISEN_P2 CATHH DISEN_P1 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMP89 DISEN ANODH DISEN_P2 VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMN86 DISEN DISX VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN87 DISEN CATHH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMN88 DISEN ANODH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* RAMP BIAS
* The core's high-side drivers close their switches with this copy of NBIAS.
XMP90 NRAMP PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ ref unit, 5 uA
XMN89 NRAMP NRAMP VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ ref unit, diode
XMN90 NRAMP PDH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ power-down clamp

* WIRE LOAD
* Estimates for the nets that run along the chain
CwGO GO VSS 30f
CwGOB GOB VSS 30f
CwSEL SEL VSS 30f
CwSELB SELB VSS 30f
CwPREB PREB VSS 30f
CwHELDB HELDB VSS 20f
CwHIGHAB HIGHAB VSS 20f
CwPDH PDH VSS 50f
CwPBIAS PBIAS VSS 50f
CwNBIAS NBIAS VSS 30f
CwRANGEB RANGEB VSS 40f

.ends onset
