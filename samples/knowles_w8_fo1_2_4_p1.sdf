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
        (IOPATH a[0] s[0] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a[0] s[1] (0.5046:0.5046:0.5046) (0.3731:0.3731:0.3731))
        (IOPATH a[0] s[2] (0.5440:0.5440:0.5440) (0.4330:0.4330:0.4330))
        (IOPATH a[0] s[3] (0.6604:0.6604:0.6604) (0.5790:0.5790:0.5790))
        (IOPATH a[0] s[4] (0.6958:0.6958:0.6958) (0.6076:0.6076:0.6076))
        (IOPATH a[0] s[5] (0.6947:0.6947:0.6947) (0.6097:0.6097:0.6097))
        (IOPATH a[0] s[6] (0.6937:0.6937:0.6937) (0.6119:0.6119:0.6119))
        (IOPATH a[0] s[7] (0.7300:0.7300:0.7300) (0.6383:0.6383:0.6383))
        (IOPATH a[0] cout (0.6523:0.6523:0.6523) (0.6729:0.6729:0.6729))
        (IOPATH a[1] s[1] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a[1] s[2] (0.4513:0.4513:0.4513) (0.3757:0.3757:0.3757))
        (IOPATH a[1] s[3] (0.6084:0.6084:0.6084) (0.5272:0.5272:0.5272))
        (IOPATH a[1] s[4] (0.6357:0.6357:0.6357) (0.5555:0.5555:0.5555))
        (IOPATH a[1] s[5] (0.6359:0.6359:0.6359) (0.5576:0.5576:0.5576))
        (IOPATH a[1] s[6] (0.6361:0.6361:0.6361) (0.5597:0.5597:0.5597))
        (IOPATH a[1] s[7] (0.6594:0.6594:0.6594) (0.5858:0.5858:0.5858))
        (IOPATH a[1] cout (0.5315:0.5315:0.5315) (0.6205:0.6205:0.6205))
        (IOPATH a[2] s[2] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a[2] s[3] (0.6214:0.6214:0.6214) (0.5398:0.5398:0.5398))
        (IOPATH a[2] s[4] (0.6487:0.6487:0.6487) (0.5683:0.5683:0.5683))
        (IOPATH a[2] s[5] (0.6489:0.6489:0.6489) (0.5704:0.5704:0.5704))
        (IOPATH a[2] s[6] (0.6491:0.6491:0.6491) (0.5727:0.5727:0.5727))
        (IOPATH a[2] s[7] (0.6724:0.6724:0.6724) (0.5988:0.5988:0.5988))
        (IOPATH a[2] cout (0.5448:0.5448:0.5448) (0.6336:0.6336:0.6336))
        (IOPATH a[3] s[3] (0.3517:0.3517:0.3517) (0.2755:0.2755:0.2755))
        (IOPATH a[3] s[4] (0.4025:0.4025:0.4025) (0.2995:0.2995:0.2995))
        (IOPATH a[3] s[5] (0.5700:0.5700:0.5700) (0.4457:0.4457:0.4457))
        (IOPATH a[3] s[6] (0.5941:0.5941:0.5941) (0.4672:0.4672:0.4672))
        (IOPATH a[3] s[7] (0.6329:0.6329:0.6329) (0.5088:0.5088:0.5088))
        (IOPATH a[3] cout (0.5500:0.5500:0.5500) (0.4644:0.4644:0.4644))
        (IOPATH a[4] s[4] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a[4] s[5] (0.5822:0.5822:0.5822) (0.4580:0.4580:0.4580))
        (IOPATH a[4] s[6] (0.6064:0.6064:0.6064) (0.4796:0.4796:0.4796))
        (IOPATH a[4] s[7] (0.6452:0.6452:0.6452) (0.5267:0.5267:0.5267))
        (IOPATH a[4] cout (0.5677:0.5677:0.5677) (0.5284:0.5284:0.5284))
        (IOPATH a[5] s[5] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a[5] s[6] (0.4851:0.4851:0.4851) (0.4104:0.4104:0.4104))
        (IOPATH a[5] s[7] (0.5794:0.5794:0.5794) (0.4608:0.4608:0.4608))
        (IOPATH a[5] cout (0.5020:0.5020:0.5020) (0.4665:0.4665:0.4665))
        (IOPATH a[6] s[6] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a[6] s[7] (0.5904:0.5904:0.5904) (0.4719:0.4719:0.4719))
        (IOPATH a[6] cout (0.5131:0.5131:0.5131) (0.4705:0.4705:0.4705))
        (IOPATH a[7] s[7] (0.3517:0.3517:0.3517) (0.2760:0.2760:0.2760))
        (IOPATH a[7] cout (0.2112:0.2112:0.2112) (0.2567:0.2567:0.2567))
        (IOPATH b[0] s[0] (0.3399:0.3399:0.3399) (0.2638:0.2638:0.2638))
        (IOPATH b[0] s[1] (0.4953:0.4953:0.4953) (0.3637:0.3637:0.3637))
        (IOPATH b[0] s[2] (0.5347:0.5347:0.5347) (0.4217:0.4217:0.4217))
        (IOPATH b[0] s[3] (0.6491:0.6491:0.6491) (0.5677:0.5677:0.5677))
        (IOPATH b[0] s[4] (0.6864:0.6864:0.6864) (0.5963:0.5963:0.5963))
        (IOPATH b[0] s[5] (0.6853:0.6853:0.6853) (0.5984:0.5984:0.5984))
        (IOPATH b[0] s[6] (0.6843:0.6843:0.6843) (0.6006:0.6006:0.6006))
        (IOPATH b[0] s[7] (0.7206:0.7206:0.7206) (0.6270:0.6270:0.6270))
        (IOPATH b[0] cout (0.6429:0.6429:0.6429) (0.6616:0.6616:0.6616))
        (IOPATH b[1] s[1] (0.3400:0.3400:0.3400) (0.2638:0.2638:0.2638))
        (IOPATH b[1] s[2] (0.4400:0.4400:0.4400) (0.3644:0.3644:0.3644))
        (IOPATH b[1] s[3] (0.5971:0.5971:0.5971) (0.5158:0.5158:0.5158))
        (IOPATH b[1] s[4] (0.6244:0.6244:0.6244) (0.5442:0.5442:0.5442))
        (IOPATH b[1] s[5] (0.6245:0.6245:0.6245) (0.5462:0.5462:0.5462))
        (IOPATH b[1] s[6] (0.6247:0.6247:0.6247) (0.5484:0.5484:0.5484))
        (IOPATH b[1] s[7] (0.6481:0.6481:0.6481) (0.5745:0.5745:0.5745))
        (IOPATH b[1] cout (0.5235:0.5235:0.5235) (0.6092:0.6092:0.6092))
        (IOPATH b[2] s[2] (0.3400:0.3400:0.3400) (0.2638:0.2638:0.2638))
        (IOPATH b[2] s[3] (0.6101:0.6101:0.6101) (0.5285:0.5285:0.5285))
        (IOPATH b[2] s[4] (0.6374:0.6374:0.6374) (0.5570:0.5570:0.5570))
        (IOPATH b[2] s[5] (0.6376:0.6376:0.6376) (0.5591:0.5591:0.5591))
        (IOPATH b[2] s[6] (0.6378:0.6378:0.6378) (0.5614:0.5614:0.5614))
        (IOPATH b[2] s[7] (0.6611:0.6611:0.6611) (0.5875:0.5875:0.5875))
        (IOPATH b[2] cout (0.5369:0.5369:0.5369) (0.6223:0.6223:0.6223))
        (IOPATH b[3] s[3] (0.3399:0.3399:0.3399) (0.2638:0.2638:0.2638))
        (IOPATH b[3] s[4] (0.3946:0.3946:0.3946) (0.2882:0.2882:0.2882))
        (IOPATH b[3] s[5] (0.5621:0.5621:0.5621) (0.4378:0.4378:0.4378))
        (IOPATH b[3] s[6] (0.5862:0.5862:0.5862) (0.4593:0.4593:0.4593))
        (IOPATH b[3] s[7] (0.6250:0.6250:0.6250) (0.5009:0.5009:0.5009))
        (IOPATH b[3] cout (0.5421:0.5421:0.5421) (0.4746:0.4746:0.4746))
        (IOPATH b[4] s[4] (0.3400:0.3400:0.3400) (0.2644:0.2644:0.2644))
        (IOPATH b[4] s[5] (0.5744:0.5744:0.5744) (0.4502:0.4502:0.4502))
        (IOPATH b[4] s[6] (0.5987:0.5987:0.5987) (0.4718:0.4718:0.4718))
        (IOPATH b[4] s[7] (0.6374:0.6374:0.6374) (0.5189:0.5189:0.5189))
        (IOPATH b[4] cout (0.5599:0.5599:0.5599) (0.5171:0.5171:0.5171))
        (IOPATH b[5] s[5] (0.3400:0.3400:0.3400) (0.2643:0.2643:0.2643))
        (IOPATH b[5] s[6] (0.4792:0.4792:0.4792) (0.3991:0.3991:0.3991))
        (IOPATH b[5] s[7] (0.5714:0.5714:0.5714) (0.4528:0.4528:0.4528))
        (IOPATH b[5] cout (0.4940:0.4940:0.4940) (0.4552:0.4552:0.4552))
        (IOPATH b[6] s[6] (0.3400:0.3400:0.3400) (0.2643:0.2643:0.2643))
        (IOPATH b[6] s[7] (0.5826:0.5826:0.5826) (0.4640:0.4640:0.4640))
        (IOPATH b[6] cout (0.5053:0.5053:0.5053) (0.4592:0.4592:0.4592))
        (IOPATH b[7] s[7] (0.3400:0.3400:0.3400) (0.2643:0.2643:0.2643))
        (IOPATH b[7] cout (0.2016:0.2016:0.2016) (0.2454:0.2454:0.2454))
        (IOPATH cin s[0] (0.3027:0.3027:0.3027) (0.2232:0.2232:0.2232))
        (IOPATH cin s[1] (0.4884:0.4884:0.4884) (0.3569:0.3569:0.3569))
        (IOPATH cin s[2] (0.5278:0.5278:0.5278) (0.4000:0.4000:0.4000))
        (IOPATH cin s[3] (0.6273:0.6273:0.6273) (0.5459:0.5459:0.5459))
        (IOPATH cin s[4] (0.6795:0.6795:0.6795) (0.5745:0.5745:0.5745))
        (IOPATH cin s[5] (0.6785:0.6785:0.6785) (0.5766:0.5766:0.5766))
        (IOPATH cin s[6] (0.6775:0.6775:0.6775) (0.5788:0.5788:0.5788))
        (IOPATH cin s[7] (0.7137:0.7137:0.7137) (0.6052:0.6052:0.6052))
        (IOPATH cin cout (0.6361:0.6361:0.6361) (0.6398:0.6398:0.6398))
      )
    )
  )
)
