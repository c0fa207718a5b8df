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
        (IOPATH a\[0\] s\[0\] (0.3519:0.3519:0.3519) (0.2744:0.2744:0.2744))
        (IOPATH a\[0\] s\[1\] (0.4972:0.4972:0.4972) (0.4027:0.4027:0.4027))
        (IOPATH a\[0\] s\[2\] (0.6108:0.6108:0.6108) (0.5359:0.5359:0.5359))
        (IOPATH a\[0\] s\[3\] (0.6824:0.6824:0.6824) (0.6072:0.6072:0.6072))
        (IOPATH a\[0\] s\[4\] (0.8344:0.8344:0.8344) (0.7003:0.7003:0.7003))
        (IOPATH a\[0\] s\[5\] (0.8618:0.8618:0.8618) (0.7415:0.7415:0.7415))
        (IOPATH a\[0\] s\[6\] (0.8619:0.8619:0.8619) (0.7570:0.7570:0.7570))
        (IOPATH a\[0\] s\[7\] (0.8621:0.8621:0.8621) (0.7727:0.7727:0.7727))
        (IOPATH a\[0\] cout (0.6277:0.6277:0.6277) (0.7058:0.7058:0.7058))
        (IOPATH a\[1\] s\[1\] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a\[1\] s\[2\] (0.5064:0.5064:0.5064) (0.3749:0.3749:0.3749))
        (IOPATH a\[1\] s\[3\] (0.5459:0.5459:0.5459) (0.4330:0.4330:0.4330))
        (IOPATH a\[1\] s\[4\] (0.6601:0.6601:0.6601) (0.5262:0.5262:0.5262))
        (IOPATH a\[1\] s\[5\] (0.6875:0.6875:0.6875) (0.5673:0.5673:0.5673))
        (IOPATH a\[1\] s\[6\] (0.6891:0.6891:0.6891) (0.5829:0.5829:0.5829))
        (IOPATH a\[1\] s\[7\] (0.6919:0.6919:0.6919) (0.5985:0.5985:0.5985))
        (IOPATH a\[1\] cout (0.5604:0.5604:0.5604) (0.5315:0.5315:0.5315))
        (IOPATH a\[2\] s\[2\] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a\[2\] s\[3\] (0.4513:0.4513:0.4513) (0.3684:0.3684:0.3684))
        (IOPATH a\[2\] s\[4\] (0.6082:0.6082:0.6082) (0.4741:0.4741:0.4741))
        (IOPATH a\[2\] s\[5\] (0.6354:0.6354:0.6354) (0.5150:0.5150:0.5150))
        (IOPATH a\[2\] s\[6\] (0.6355:0.6355:0.6355) (0.5306:0.5306:0.5306))
        (IOPATH a\[2\] s\[7\] (0.6357:0.6357:0.6357) (0.5462:0.5462:0.5462))
        (IOPATH a\[2\] cout (0.4394:0.4394:0.4394) (0.4789:0.4789:0.4789))
        (IOPATH a\[3\] s\[3\] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a\[3\] s\[4\] (0.6212:0.6212:0.6212) (0.4859:0.4859:0.4859))
        (IOPATH a\[3\] s\[5\] (0.6484:0.6484:0.6484) (0.5271:0.5271:0.5271))
        (IOPATH a\[3\] s\[6\] (0.6485:0.6485:0.6485) (0.5430:0.5430:0.5430))
        (IOPATH a\[3\] s\[7\] (0.6488:0.6488:0.6488) (0.5589:0.5589:0.5589))
        (IOPATH a\[3\] cout (0.4527:0.4527:0.4527) (0.4920:0.4920:0.4920))
        (IOPATH a\[4\] s\[4\] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a\[4\] s\[5\] (0.4018:0.4018:0.4018) (0.2920:0.2920:0.2920))
        (IOPATH a\[4\] s\[6\] (0.5672:0.5672:0.5672) (0.4419:0.4419:0.4419))
        (IOPATH a\[4\] s\[7\] (0.5922:0.5922:0.5922) (0.4626:0.4626:0.4626))
        (IOPATH a\[4\] cout (0.4556:0.4556:0.4556) (0.3181:0.3181:0.3181))
        (IOPATH a\[5\] s\[5\] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a\[5\] s\[6\] (0.5793:0.5793:0.5793) (0.4578:0.4578:0.4578))
        (IOPATH a\[5\] s\[7\] (0.6045:0.6045:0.6045) (0.4793:0.4793:0.4793))
        (IOPATH a\[5\] cout (0.4742:0.4742:0.4742) (0.3815:0.3815:0.3815))
        (IOPATH a\[6\] s\[6\] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a\[6\] s\[7\] (0.4851:0.4851:0.4851) (0.4028:0.4028:0.4028))
        (IOPATH a\[6\] cout (0.4074:0.4074:0.4074) (0.3193:0.3193:0.3193))
        (IOPATH a\[7\] s\[7\] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a\[7\] cout (0.4182:0.4182:0.4182) (0.3221:0.3221:0.3221))
        (IOPATH b\[0\] s\[0\] (0.3402:0.3402:0.3402) (0.2627:0.2627:0.2627))
        (IOPATH b\[0\] s\[1\] (0.5270:0.5270:0.5270) (0.4320:0.4320:0.4320))
        (IOPATH b\[0\] s\[2\] (0.6434:0.6434:0.6434) (0.5685:0.5685:0.5685))
        (IOPATH b\[0\] s\[3\] (0.7150:0.7150:0.7150) (0.6398:0.6398:0.6398))
        (IOPATH b\[0\] s\[4\] (0.8669:0.8669:0.8669) (0.7328:0.7328:0.7328))
        (IOPATH b\[0\] s\[5\] (0.8943:0.8943:0.8943) (0.7740:0.7740:0.7740))
        (IOPATH b\[0\] s\[6\] (0.8945:0.8945:0.8945) (0.7896:0.7896:0.7896))
        (IOPATH b\[0\] s\[7\] (0.8947:0.8947:0.8947) (0.8052:0.8052:0.8052))
        (IOPATH b\[0\] cout (0.6279:0.6279:0.6279) (0.7383:0.7383:0.7383))
        (IOPATH b\[1\] s\[1\] (0.3399:0.3399:0.3399) (0.2638:0.2638:0.2638))
        (IOPATH b\[1\] s\[2\] (0.4971:0.4971:0.4971) (0.3655:0.3655:0.3655))
        (IOPATH b\[1\] s\[3\] (0.5365:0.5365:0.5365) (0.4217:0.4217:0.4217))
        (IOPATH b\[1\] s\[4\] (0.6488:0.6488:0.6488) (0.5149:0.5149:0.5149))
        (IOPATH b\[1\] s\[5\] (0.6770:0.6770:0.6770) (0.5560:0.5560:0.5560))
        (IOPATH b\[1\] s\[6\] (0.6797:0.6797:0.6797) (0.5716:0.5716:0.5716))
        (IOPATH b\[1\] s\[7\] (0.6825:0.6825:0.6825) (0.5872:0.5872:0.5872))
        (IOPATH b\[1\] cout (0.5510:0.5510:0.5510) (0.5202:0.5202:0.5202))
        (IOPATH b\[2\] s\[2\] (0.3400:0.3400:0.3400) (0.2638:0.2638:0.2638))
        (IOPATH b\[2\] s\[3\] (0.4400:0.4400:0.4400) (0.3571:0.3571:0.3571))
        (IOPATH b\[2\] s\[4\] (0.5968:0.5968:0.5968) (0.4596:0.4596:0.4596))
        (IOPATH b\[2\] s\[5\] (0.6240:0.6240:0.6240) (0.5008:0.5008:0.5008))
        (IOPATH b\[2\] s\[6\] (0.6242:0.6242:0.6242) (0.5164:0.5164:0.5164))
        (IOPATH b\[2\] s\[7\] (0.6244:0.6244:0.6244) (0.5321:0.5321:0.5321))
        (IOPATH b\[2\] cout (0.4314:0.4314:0.4314) (0.4676:0.4676:0.4676))
        (IOPATH b\[3\] s\[3\] (0.3400:0.3400:0.3400) (0.2638:0.2638:0.2638))
        (IOPATH b\[3\] s\[4\] (0.6099:0.6099:0.6099) (0.4746:0.4746:0.4746))
        (IOPATH b\[3\] s\[5\] (0.6371:0.6371:0.6371) (0.5158:0.5158:0.5158))
        (IOPATH b\[3\] s\[6\] (0.6372:0.6372:0.6372) (0.5317:0.5317:0.5317))
        (IOPATH b\[3\] s\[7\] (0.6375:0.6375:0.6375) (0.5476:0.5476:0.5476))
        (IOPATH b\[3\] cout (0.4448:0.4448:0.4448) (0.4807:0.4807:0.4807))
        (IOPATH b\[4\] s\[4\] (0.3399:0.3399:0.3399) (0.2638:0.2638:0.2638))
        (IOPATH b\[4\] s\[5\] (0.3939:0.3939:0.3939) (0.2807:0.2807:0.2807))
        (IOPATH b\[4\] s\[6\] (0.5593:0.5593:0.5593) (0.4340:0.4340:0.4340))
        (IOPATH b\[4\] s\[7\] (0.5843:0.5843:0.5843) (0.4547:0.4547:0.4547))
        (IOPATH b\[4\] cout (0.4477:0.4477:0.4477) (0.3284:0.3284:0.3284))
        (IOPATH b\[5\] s\[5\] (0.3400:0.3400:0.3400) (0.2644:0.2644:0.2644))
        (IOPATH b\[5\] s\[6\] (0.5716:0.5716:0.5716) (0.4501:0.4501:0.4501))
        (IOPATH b\[5\] s\[7\] (0.5967:0.5967:0.5967) (0.4716:0.4716:0.4716))
        (IOPATH b\[5\] cout (0.4664:0.4664:0.4664) (0.3702:0.3702:0.3702))
        (IOPATH b\[6\] s\[6\] (0.3400:0.3400:0.3400) (0.2643:0.2643:0.2643))
        (IOPATH b\[6\] s\[7\] (0.4792:0.4792:0.4792) (0.3915:0.3915:0.3915))
        (IOPATH b\[6\] cout (0.3995:0.3995:0.3995) (0.3080:0.3080:0.3080))
        (IOPATH b\[7\] s\[7\] (0.3400:0.3400:0.3400) (0.2643:0.2643:0.2643))
        (IOPATH b\[7\] cout (0.4104:0.4104:0.4104) (0.3108:0.3108:0.3108))
        (IOPATH cin s\[0\] (0.2318:0.2318:0.2318) (0.1591:0.1591:0.1591))
        (IOPATH cin s\[1\] (0.5033:0.5033:0.5033) (0.4088:0.4088:0.4088))
        (IOPATH cin s\[2\] (0.6196:0.6196:0.6196) (0.5447:0.5447:0.5447))
        (IOPATH cin s\[3\] (0.6912:0.6912:0.6912) (0.6160:0.6160:0.6160))
        (IOPATH cin s\[4\] (0.8432:0.8432:0.8432) (0.7091:0.7091:0.7091))
        (IOPATH cin s\[5\] (0.8705:0.8705:0.8705) (0.7502:0.7502:0.7502))
        (IOPATH cin s\[6\] (0.8707:0.8707:0.8707) (0.7658:0.7658:0.7658))
        (IOPATH cin s\[7\] (0.8709:0.8709:0.8709) (0.7815:0.7815:0.7815))
        (IOPATH cin cout (0.6135:0.6135:0.6135) (0.7145:0.7145:0.7145))
      )
    )
  )
)
