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
        (IOPATH a[0] s[0] (0.3527:0.3527:0.3527) (0.2054:0.2054:0.2054))
        (IOPATH a[0] s[1] (0.4977:0.4977:0.4977) (0.2506:0.2506:0.2506))
        (IOPATH a[0] s[2] (0.6127:0.6127:0.6127) (0.4415:0.4415:0.4415))
        (IOPATH a[0] s[3] (0.6834:0.6834:0.6834) (0.4796:0.4796:0.4796))
        (IOPATH a[0] s[4] (0.8351:0.8351:0.8351) (0.5507:0.5507:0.5507))
        (IOPATH a[0] s[5] (0.8625:0.8625:0.8625) (0.6310:0.6310:0.6310))
        (IOPATH a[0] s[6] (0.8627:0.8627:0.8627) (0.6310:0.6310:0.6310))
        (IOPATH a[0] s[7] (0.8629:0.8629:0.8629) (0.6311:0.6311:0.6311))
        (IOPATH a[0] cout (0.6280:0.6280:0.6280) (0.7059:0.7059:0.7059))
        (IOPATH a[1] s[1] (0.3525:0.3525:0.3525) (0.2063:0.2063:0.2063))
        (IOPATH a[1] s[2] (0.4380:0.4380:0.4380) (0.3766:0.3766:0.3766))
        (IOPATH a[1] s[3] (0.5106:0.5106:0.5106) (0.4148:0.4148:0.4148))
        (IOPATH a[1] s[4] (0.6616:0.6616:0.6616) (0.4857:0.4857:0.4857))
        (IOPATH a[1] s[5] (0.6888:0.6888:0.6888) (0.5660:0.5660:0.5660))
        (IOPATH a[1] s[6] (0.6890:0.6890:0.6890) (0.5660:0.5660:0.5660))
        (IOPATH a[1] s[7] (0.6892:0.6892:0.6892) (0.5661:0.5661:0.5661))
        (IOPATH a[1] cout (0.5630:0.5630:0.5630) (0.5324:0.5324:0.5324))
        (IOPATH a[2] s[2] (0.3525:0.3525:0.3525) (0.2063:0.2063:0.2063))
        (IOPATH a[2] s[3] (0.4526:0.4526:0.4526) (0.2578:0.2578:0.2578))
        (IOPATH a[2] s[4] (0.6099:0.6099:0.6099) (0.3622:0.3622:0.3622))
        (IOPATH a[2] s[5] (0.6369:0.6369:0.6369) (0.4426:0.4426:0.4426))
        (IOPATH a[2] s[6] (0.6371:0.6371:0.6371) (0.4426:0.4426:0.4426))
        (IOPATH a[2] s[7] (0.6373:0.6373:0.6373) (0.4426:0.4426:0.4426))
        (IOPATH a[2] cout (0.4395:0.4395:0.4395) (0.4800:0.4800:0.4800))
        (IOPATH a[3] s[3] (0.3525:0.3525:0.3525) (0.2063:0.2063:0.2063))
        (IOPATH a[3] s[4] (0.6229:0.6229:0.6229) (0.3227:0.3227:0.3227))
        (IOPATH a[3] s[5] (0.6501:0.6501:0.6501) (0.4022:0.4022:0.4022))
        (IOPATH a[3] s[6] (0.6503:0.6503:0.6503) (0.4022:0.4022:0.4022))
        (IOPATH a[3] s[7] (0.6505:0.6505:0.6505) (0.4022:0.4022:0.4022))
        (IOPATH a[3] cout (0.3960:0.3960:0.3960) (0.4932:0.4932:0.4932))
        (IOPATH a[4] s[4] (0.3525:0.3525:0.3525) (0.2064:0.2064:0.2064))
        (IOPATH a[4] s[5] (0.3748:0.3748:0.3748) (0.2727:0.2727:0.2727))
        (IOPATH a[4] s[6] (0.4576:0.4576:0.4576) (0.4414:0.4414:0.4414))
        (IOPATH a[4] s[7] (0.4861:0.4861:0.4861) (0.4629:0.4629:0.4629))
        (IOPATH a[4] cout (0.4559:0.4559:0.4559) (0.3182:0.3182:0.3182))
        (IOPATH a[5] s[5] (0.3525:0.3525:0.3525) (0.2069:0.2069:0.2069))
        (IOPATH a[5] s[6] (0.4818:0.4818:0.4818) (0.3782:0.3782:0.3782))
        (IOPATH a[5] s[7] (0.5512:0.5512:0.5512) (0.4127:0.4127:0.4127))
        (IOPATH a[5] cout (0.3669:0.3669:0.3669) (0.3823:0.3823:0.3823))
        (IOPATH a[6] s[6] (0.3525:0.3525:0.3525) (0.2069:0.2069:0.2069))
        (IOPATH a[6] s[7] (0.4867:0.4867:0.4867) (0.2787:0.2787:0.2787))
        (IOPATH a[6] cout (0.3027:0.3027:0.3027) (0.3199:0.3199:0.3199))
        (IOPATH a[7] s[7] (0.3526:0.3526:0.3526) (0.2069:0.2069:0.2069))
        (IOPATH a[7] cout (0.2720:0.2720:0.2720) (0.3231:0.3231:0.3231))
        (IOPATH b[0] s[0] (0.3423:0.3423:0.3423) (0.2086:0.2086:0.2086))
        (IOPATH b[0] s[1] (0.5276:0.5276:0.5276) (0.2508:0.2508:0.2508))
        (IOPATH b[0] s[2] (0.6454:0.6454:0.6454) (0.4418:0.4418:0.4418))
        (IOPATH b[0] s[3] (0.7161:0.7161:0.7161) (0.4800:0.4800:0.4800))
        (IOPATH b[0] s[4] (0.8678:0.8678:0.8678) (0.5510:0.5510:0.5510))
        (IOPATH b[0] s[5] (0.8951:0.8951:0.8951) (0.6313:0.6313:0.6313))
        (IOPATH b[0] s[6] (0.8953:0.8953:0.8953) (0.6314:0.6314:0.6314))
        (IOPATH b[0] s[7] (0.8955:0.8955:0.8955) (0.6314:0.6314:0.6314))
        (IOPATH b[0] cout (0.6283:0.6283:0.6283) (0.7385:0.7385:0.7385))
        (IOPATH b[1] s[1] (0.3420:0.3420:0.3420) (0.2098:0.2098:0.2098))
        (IOPATH b[1] s[2] (0.4271:0.4271:0.4271) (0.3646:0.3646:0.3646))
        (IOPATH b[1] s[3] (0.4983:0.4983:0.4983) (0.4032:0.4032:0.4032))
        (IOPATH b[1] s[4] (0.6497:0.6497:0.6497) (0.4743:0.4743:0.4743))
        (IOPATH b[1] s[5] (0.6770:0.6770:0.6770) (0.5545:0.5545:0.5545))
        (IOPATH b[1] s[6] (0.6771:0.6771:0.6771) (0.5545:0.5545:0.5545))
        (IOPATH b[1] s[7] (0.6773:0.6773:0.6773) (0.5546:0.5546:0.5546))
        (IOPATH b[1] cout (0.5515:0.5515:0.5515) (0.5205:0.5205:0.5205))
        (IOPATH b[2] s[2] (0.3421:0.3421:0.3421) (0.2098:0.2098:0.2098))
        (IOPATH b[2] s[3] (0.4434:0.4434:0.4434) (0.2503:0.2503:0.2503))
        (IOPATH b[2] s[4] (0.5991:0.5991:0.5991) (0.3558:0.3558:0.3558))
        (IOPATH b[2] s[5] (0.6261:0.6261:0.6261) (0.4361:0.4361:0.4361))
        (IOPATH b[2] s[6] (0.6263:0.6263:0.6263) (0.4361:0.4361:0.4361))
        (IOPATH b[2] s[7] (0.6265:0.6265:0.6265) (0.4362:0.4362:0.4362))
        (IOPATH b[2] cout (0.4331:0.4331:0.4331) (0.4692:0.4692:0.4692))
        (IOPATH b[3] s[3] (0.3421:0.3421:0.3421) (0.2098:0.2098:0.2098))
        (IOPATH b[3] s[4] (0.6109:0.6109:0.6109) (0.3157:0.3157:0.3157))
        (IOPATH b[3] s[5] (0.6380:0.6380:0.6380) (0.3953:0.3953:0.3953))
        (IOPATH b[3] s[6] (0.6381:0.6381:0.6381) (0.3953:0.3953:0.3953))
        (IOPATH b[3] s[7] (0.6384:0.6384:0.6384) (0.3954:0.3954:0.3954))
        (IOPATH b[3] cout (0.3891:0.3891:0.3891) (0.4811:0.4811:0.4811))
        (IOPATH b[4] s[4] (0.3421:0.3421:0.3421) (0.2098:0.2098:0.2098))
        (IOPATH b[4] s[5] (0.3638:0.3638:0.3638) (0.2656:0.2656:0.2656))
        (IOPATH b[4] s[6] (0.4456:0.4456:0.4456) (0.4348:0.4348:0.4348))
        (IOPATH b[4] s[7] (0.4972:0.4972:0.4972) (0.4567:0.4567:0.4567))
        (IOPATH b[4] cout (0.4496:0.4496:0.4496) (0.3290:0.3290:0.3290))
        (IOPATH b[5] s[5] (0.3421:0.3421:0.3421) (0.2096:0.2096:0.2096))
        (IOPATH b[5] s[6] (0.4705:0.4705:0.4705) (0.3719:0.3719:0.3719))
        (IOPATH b[5] s[7] (0.5398:0.5398:0.5398) (0.4060:0.4060:0.4060))
        (IOPATH b[5] cout (0.3598:0.3598:0.3598) (0.3712:0.3712:0.3712))
        (IOPATH b[6] s[6] (0.3421:0.3421:0.3421) (0.2096:0.2096:0.2096))
        (IOPATH b[6] s[7] (0.4751:0.4751:0.4751) (0.2721:0.2721:0.2721))
        (IOPATH b[6] cout (0.3049:0.3049:0.3049) (0.3090:0.3090:0.3090))
        (IOPATH b[7] s[7] (0.3421:0.3421:0.3421) (0.2096:0.2096:0.2096))
        (IOPATH b[7] cout (0.2659:0.2659:0.2659) (0.3103:0.3103:0.3103))
        (IOPATH cin s[0] (0.2318:0.2318:0.2318) (0.1075:0.1075:0.1075))
        (IOPATH cin s[1] (0.5036:0.5036:0.5036) (0.2377:0.2377:0.2377))
        (IOPATH cin s[2] (0.6202:0.6202:0.6202) (0.4274:0.4274:0.4274))
        (IOPATH cin s[3] (0.6927:0.6927:0.6927) (0.4658:0.4658:0.4658))
        (IOPATH cin s[4] (0.8438:0.8438:0.8438) (0.5368:0.5368:0.5368))
        (IOPATH cin s[5] (0.8711:0.8711:0.8711) (0.6171:0.6171:0.6171))
        (IOPATH cin s[6] (0.8712:0.8712:0.8712) (0.6171:0.6171:0.6171))
        (IOPATH cin s[7] (0.8715:0.8715:0.8715) (0.6171:0.6171:0.6171))
        (IOPATH cin cout (0.6141:0.6141:0.6141) (0.7146:0.7146:0.7146))
      )
    )
  )
)
