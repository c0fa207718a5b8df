(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "evade_top")
  (VENDOR "EVADE")
  (PROGRAM "evade views")
  (DIVIDER .)
  (VOLTAGE 1.8:1.8:1.8)
  (TEMPERATURE 25:25:25)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "knowles_w8_fo1_2_4_p1")
    (INSTANCE dut)
    (DELAY
      (ABSOLUTE
        (IOPATH a[0] s[0] (0.3519:0.3519:0.3519) (0.2050:0.2050:0.2050))
        (IOPATH a[0] s[1] (0.4973:0.4973:0.4973) (0.2503:0.2503:0.2503))
        (IOPATH a[0] s[2] (0.6105:0.6105:0.6105) (0.4405:0.4405:0.4405))
        (IOPATH a[0] s[3] (0.6824:0.6824:0.6824) (0.4789:0.4789:0.4789))
        (IOPATH a[0] s[4] (0.8344:0.8344:0.8344) (0.5501:0.5501:0.5501))
        (IOPATH a[0] s[5] (0.8618:0.8618:0.8618) (0.6306:0.6306:0.6306))
        (IOPATH a[0] s[6] (0.8619:0.8619:0.8619) (0.6306:0.6306:0.6306))
        (IOPATH a[0] s[7] (0.8621:0.8621:0.8621) (0.6307:0.6307:0.6307))
        (IOPATH a[0] cout (0.6277:0.6277:0.6277) (0.7058:0.7058:0.7058))
        (IOPATH a[1] s[1] (0.3517:0.3517:0.3517) (0.2060:0.2060:0.2060))
        (IOPATH a[1] s[2] (0.4361:0.4361:0.4361) (0.3733:0.3733:0.3733))
        (IOPATH a[1] s[3] (0.5082:0.5082:0.5082) (0.4117:0.4117:0.4117))
        (IOPATH a[1] s[4] (0.6601:0.6601:0.6601) (0.4828:0.4828:0.4828))
        (IOPATH a[1] s[5] (0.6875:0.6875:0.6875) (0.5633:0.5633:0.5633))
        (IOPATH a[1] s[6] (0.6876:0.6876:0.6876) (0.5633:0.5633:0.5633))
        (IOPATH a[1] s[7] (0.6878:0.6878:0.6878) (0.5634:0.5634:0.5634))
        (IOPATH a[1] cout (0.5604:0.5604:0.5604) (0.5315:0.5315:0.5315))
        (IOPATH a[2] s[2] (0.3517:0.3517:0.3517) (0.2060:0.2060:0.2060))
        (IOPATH a[2] s[3] (0.4513:0.4513:0.4513) (0.2570:0.2570:0.2570))
        (IOPATH a[2] s[4] (0.6082:0.6082:0.6082) (0.3618:0.3618:0.3618))
        (IOPATH a[2] s[5] (0.6354:0.6354:0.6354) (0.4423:0.4423:0.4423))
        (IOPATH a[2] s[6] (0.6355:0.6355:0.6355) (0.4423:0.4423:0.4423))
        (IOPATH a[2] s[7] (0.6357:0.6357:0.6357) (0.4424:0.4424:0.4424))
        (IOPATH a[2] cout (0.4394:0.4394:0.4394) (0.4790:0.4790:0.4790))
        (IOPATH a[3] s[3] (0.3517:0.3517:0.3517) (0.2060:0.2060:0.2060))
        (IOPATH a[3] s[4] (0.6212:0.6212:0.6212) (0.3214:0.3214:0.3214))
        (IOPATH a[3] s[5] (0.6484:0.6484:0.6484) (0.4012:0.4012:0.4012))
        (IOPATH a[3] s[6] (0.6486:0.6486:0.6486) (0.4012:0.4012:0.4012))
        (IOPATH a[3] s[7] (0.6488:0.6488:0.6488) (0.4013:0.4013:0.4013))
        (IOPATH a[3] cout (0.3951:0.3951:0.3951) (0.4920:0.4920:0.4920))
        (IOPATH a[4] s[4] (0.3517:0.3517:0.3517) (0.2060:0.2060:0.2060))
        (IOPATH a[4] s[5] (0.3740:0.3740:0.3740) (0.2719:0.2719:0.2719))
        (IOPATH a[4] s[6] (0.4549:0.4549:0.4549) (0.4406:0.4406:0.4406))
        (IOPATH a[4] s[7] (0.4854:0.4854:0.4854) (0.4626:0.4626:0.4626))
        (IOPATH a[4] cout (0.4556:0.4556:0.4556) (0.3181:0.3181:0.3181))
        (IOPATH a[5] s[5] (0.3517:0.3517:0.3517) (0.2065:0.2065:0.2065))
        (IOPATH a[5] s[6] (0.4800:0.4800:0.4800) (0.3770:0.3770:0.3770))
        (IOPATH a[5] s[7] (0.5496:0.5496:0.5496) (0.4114:0.4114:0.4114))
        (IOPATH a[5] cout (0.3655:0.3655:0.3655) (0.3815:0.3815:0.3815))
        (IOPATH a[6] s[6] (0.3517:0.3517:0.3517) (0.2065:0.2065:0.2065))
        (IOPATH a[6] s[7] (0.4851:0.4851:0.4851) (0.2776:0.2776:0.2776))
        (IOPATH a[6] cout (0.3023:0.3023:0.3023) (0.3193:0.3193:0.3193))
        (IOPATH a[7] s[7] (0.3517:0.3517:0.3517) (0.2065:0.2065:0.2065))
        (IOPATH a[7] cout (0.2710:0.2710:0.2710) (0.3221:0.3221:0.3221))
        (IOPATH b[0] s[0] (0.3402:0.3402:0.3402) (0.2072:0.2072:0.2072))
        (IOPATH b[0] s[1] (0.5270:0.5270:0.5270) (0.2503:0.2503:0.2503))
        (IOPATH b[0] s[2] (0.6430:0.6430:0.6430) (0.4407:0.4407:0.4407))
        (IOPATH b[0] s[3] (0.7150:0.7150:0.7150) (0.4791:0.4791:0.4791))
        (IOPATH b[0] s[4] (0.8670:0.8670:0.8670) (0.5503:0.5503:0.5503))
        (IOPATH b[0] s[5] (0.8944:0.8944:0.8944) (0.6308:0.6308:0.6308))
        (IOPATH b[0] s[6] (0.8945:0.8945:0.8945) (0.6308:0.6308:0.6308))
        (IOPATH b[0] s[7] (0.8947:0.8947:0.8947) (0.6309:0.6309:0.6309))
        (IOPATH b[0] cout (0.6279:0.6279:0.6279) (0.7383:0.7383:0.7383))
        (IOPATH b[1] s[1] (0.3399:0.3399:0.3399) (0.2084:0.2084:0.2084))
        (IOPATH b[1] s[2] (0.4248:0.4248:0.4248) (0.3640:0.3640:0.3640))
        (IOPATH b[1] s[3] (0.4969:0.4969:0.4969) (0.4023:0.4023:0.4023))
        (IOPATH b[1] s[4] (0.6488:0.6488:0.6488) (0.4734:0.4734:0.4734))
        (IOPATH b[1] s[5] (0.6762:0.6762:0.6762) (0.5539:0.5539:0.5539))
        (IOPATH b[1] s[6] (0.6763:0.6763:0.6763) (0.5539:0.5539:0.5539))
        (IOPATH b[1] s[7] (0.6765:0.6765:0.6765) (0.5540:0.5540:0.5540))
        (IOPATH b[1] cout (0.5510:0.5510:0.5510) (0.5202:0.5202:0.5202))
        (IOPATH b[2] s[2] (0.3400:0.3400:0.3400) (0.2084:0.2084:0.2084))
        (IOPATH b[2] s[3] (0.4400:0.4400:0.4400) (0.2489:0.2489:0.2489))
        (IOPATH b[2] s[4] (0.5968:0.5968:0.5968) (0.3537:0.3537:0.3537))
        (IOPATH b[2] s[5] (0.6240:0.6240:0.6240) (0.4343:0.4343:0.4343))
        (IOPATH b[2] s[6] (0.6242:0.6242:0.6242) (0.4343:0.4343:0.4343))
        (IOPATH b[2] s[7] (0.6244:0.6244:0.6244) (0.4344:0.4344:0.4344))
        (IOPATH b[2] cout (0.4314:0.4314:0.4314) (0.4676:0.4676:0.4676))
        (IOPATH b[3] s[3] (0.3400:0.3400:0.3400) (0.2084:0.2084:0.2084))
        (IOPATH b[3] s[4] (0.6099:0.6099:0.6099) (0.3135:0.3135:0.3135))
        (IOPATH b[3] s[5] (0.6371:0.6371:0.6371) (0.3934:0.3934:0.3934))
        (IOPATH b[3] s[6] (0.6372:0.6372:0.6372) (0.3934:0.3934:0.3934))
        (IOPATH b[3] s[7] (0.6375:0.6375:0.6375) (0.3934:0.3934:0.3934))
        (IOPATH b[3] cout (0.3872:0.3872:0.3872) (0.4807:0.4807:0.4807))
        (IOPATH b[4] s[4] (0.3399:0.3399:0.3399) (0.2084:0.2084:0.2084))
        (IOPATH b[4] s[5] (0.3627:0.3627:0.3627) (0.2641:0.2641:0.2641))
        (IOPATH b[4] s[6] (0.4436:0.4436:0.4436) (0.4327:0.4327:0.4327))
        (IOPATH b[4] s[7] (0.4956:0.4956:0.4956) (0.4547:0.4547:0.4547))
        (IOPATH b[4] cout (0.4477:0.4477:0.4477) (0.3284:0.3284:0.3284))
        (IOPATH b[5] s[5] (0.3400:0.3400:0.3400) (0.2082:0.2082:0.2082))
        (IOPATH b[5] s[6] (0.4687:0.4687:0.4687) (0.3691:0.3691:0.3691))
        (IOPATH b[5] s[7] (0.5383:0.5383:0.5383) (0.4036:0.4036:0.4036))
        (IOPATH b[5] cout (0.3577:0.3577:0.3577) (0.3702:0.3702:0.3702))
        (IOPATH b[6] s[6] (0.3400:0.3400:0.3400) (0.2082:0.2082:0.2082))
        (IOPATH b[6] s[7] (0.4739:0.4739:0.4739) (0.2695:0.2695:0.2695))
        (IOPATH b[6] cout (0.3041:0.3041:0.3041) (0.3080:0.3080:0.3080))
        (IOPATH b[7] s[7] (0.3400:0.3400:0.3400) (0.2082:0.2082:0.2082))
        (IOPATH b[7] cout (0.2632:0.2632:0.2632) (0.3108:0.3108:0.3108))
        (IOPATH cin s[0] (0.2318:0.2318:0.2318) (0.1077:0.1077:0.1077))
        (IOPATH cin s[1] (0.5033:0.5033:0.5033) (0.2370:0.2370:0.2370))
        (IOPATH cin s[2] (0.6192:0.6192:0.6192) (0.4264:0.4264:0.4264))
        (IOPATH cin s[3] (0.6912:0.6912:0.6912) (0.4648:0.4648:0.4648))
        (IOPATH cin s[4] (0.8432:0.8432:0.8432) (0.5359:0.5359:0.5359))
        (IOPATH cin s[5] (0.8706:0.8706:0.8706) (0.6164:0.6164:0.6164))
        (IOPATH cin s[6] (0.8707:0.8707:0.8707) (0.6165:0.6165:0.6165))
        (IOPATH cin s[7] (0.8709:0.8709:0.8709) (0.6165:0.6165:0.6165))
        (IOPATH cin cout (0.6135:0.6135:0.6135) (0.7145:0.7145:0.7145))
      )
    )
  )
)
