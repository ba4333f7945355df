pfdcp detector and pump

.param part=0
.option method=trap

vsupply vdd 0 {vdd}

.if (part == 0)
* charge curve below 30 ps, the sign's ramp and the sign steps, vcp held at the window centre
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 9.3000n {vdd} 9.3500n 0 10.3000n 0 10.3500n {vdd}
+ 11.8000n {vdd} 11.8500n 0 12.8000n 0 12.8500n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 16.8000n {vdd} 16.8500n 0 17.8000n 0 17.8500n {vdd}
+ 19.3000n {vdd} 19.3500n 0 20.3000n 0 20.3500n {vdd}
+ 21.8000n {vdd} 21.8500n 0 22.8000n 0 22.8500n {vdd}
+ 24.3000n {vdd} 24.3500n 0 25.3000n 0 25.3500n {vdd}
+ 26.8000n {vdd} 26.8500n 0 27.8000n 0 27.8500n {vdd}
+ 29.3000n {vdd} 29.3500n 0 30.3000n 0 30.3500n {vdd}
+ 31.8000n {vdd} 31.8500n 0 32.8000n 0 32.8500n {vdd}
+ 34.3000n {vdd} 34.3500n 0 35.3000n 0 35.3500n {vdd}
+ 36.8000n {vdd} 36.8500n 0 37.8000n 0 37.8500n {vdd}
+ 39.3000n {vdd} 39.3500n 0 40.3000n 0 40.3500n {vdd}
+ 41.8000n {vdd} 41.8500n 0 42.8000n 0 42.8500n {vdd}
+ 44.3000n {vdd} 44.3500n 0 45.3000n 0 45.3500n {vdd}
+ 46.8000n {vdd} 46.8500n 0 47.8000n 0 47.8500n {vdd}
+ 49.3000n {vdd} 49.3500n 0 50.3000n 0 50.3500n {vdd}
+ 51.8000n {vdd} 51.8500n 0 52.8000n 0 52.8500n {vdd}
+ 54.3000n {vdd} 54.3500n 0 55.3000n 0 55.3500n {vdd}
+ 56.8000n {vdd} 56.8500n 0 57.8000n 0 57.8500n {vdd}
+ 59.3000n {vdd} 59.3500n 0 60.3000n 0 60.3500n {vdd}
+ 61.8000n {vdd} 61.8500n 0 62.8000n 0 62.8500n {vdd}
+ 64.3000n {vdd} 64.3500n 0 65.3000n 0 65.3500n {vdd}
+ 66.8000n {vdd} 66.8500n 0 67.8000n 0 67.8500n {vdd}
+ 69.3000n {vdd} 69.3500n 0 70.3000n 0 70.3500n {vdd}
+ 71.8000n {vdd} 71.8500n 0 72.8000n 0 72.8500n {vdd}
+ 74.3000n {vdd} 74.3500n 0 75.3000n 0 75.3500n {vdd}
+ 76.8000n {vdd} 76.8500n 0 77.8000n 0 77.8500n {vdd}
+ 79.3000n {vdd} 79.3500n 0 80.3000n 0 80.3500n {vdd}
+ 81.8000n {vdd} 81.8500n 0 82.8000n 0 82.8500n {vdd}
+ 84.3000n {vdd} 84.3500n 0 85.3000n 0 85.3500n {vdd}
+ 86.8000n {vdd} 86.8500n 0 87.8000n 0 87.8500n {vdd}
+ 89.3000n {vdd} 89.3500n 0 90.3000n 0 90.3500n {vdd}
+ 91.8000n {vdd} 91.8500n 0 92.8000n 0 92.8500n {vdd}
+ 94.3000n {vdd} 94.3500n 0 95.3000n 0 95.3500n {vdd}
+ 96.8000n {vdd} 96.8500n 0 97.8000n 0 97.8500n {vdd}
+ 99.3000n {vdd} 99.3500n 0 100.3000n 0 100.3500n {vdd}
+ 101.8000n {vdd} 101.8500n 0 102.8000n 0 102.8500n {vdd}
+ 104.3000n {vdd} 104.3500n 0 105.3000n 0 105.3500n {vdd}
+ 106.8000n {vdd} 106.8500n 0 107.8000n 0 107.8500n {vdd}
+ 109.3000n {vdd} 109.3500n 0 110.3000n 0 110.3500n {vdd}
+ 111.8000n {vdd} 111.8500n 0 112.8000n 0 112.8500n {vdd}
+ 114.3000n {vdd} 114.3500n 0 115.3000n 0 115.3500n {vdd}
+ 116.8000n {vdd} 116.8500n 0 117.8000n 0 117.8500n {vdd}
+ 119.3000n {vdd} 119.3500n 0 120.3000n 0 120.3500n {vdd}
+ 121.8000n {vdd} 121.8500n 0 122.8000n 0 122.8500n {vdd}
+ 124.3000n {vdd} 124.3500n 0 125.3000n 0 125.3500n {vdd}
+ 126.8000n {vdd} 126.8500n 0 127.8000n 0 127.8500n {vdd}
+ 129.3000n {vdd} 129.3500n 0 130.3000n 0 130.3500n {vdd}
+ 131.8000n {vdd} 131.8500n 0 132.8000n 0 132.8500n {vdd}
+ 134.3000n {vdd} 134.3500n 0 135.3000n 0 135.3500n {vdd}
+ 136.8000n {vdd} 136.8500n 0 137.8000n 0 137.8500n {vdd}
+ 139.3000n {vdd} 139.3500n 0 140.3000n 0 140.3500n {vdd}
+ 141.8000n {vdd} 141.8500n 0 142.8000n 0 142.8500n {vdd}
+ 144.3000n {vdd} 144.3500n 0 145.3000n 0 145.3500n {vdd}
+ 146.8000n {vdd} 146.8500n 0 147.8000n 0 147.8500n {vdd}
+ 149.3000n {vdd} 149.3500n 0 150.3000n 0 150.3500n {vdd}
+ 151.8000n {vdd} 151.8500n 0 152.8000n 0 152.8500n {vdd}
+ 154.3000n {vdd} 154.3500n 0 155.3000n 0 155.3500n {vdd}
+ 156.8000n {vdd} 156.8500n 0 157.8000n 0 157.8500n {vdd}
+ 159.3000n {vdd} 159.3500n 0 160.3000n 0 160.3500n {vdd}
+ 161.8000n {vdd} 161.8500n 0 162.8000n 0 162.8500n {vdd}
+ 164.3000n {vdd} 164.3500n 0 165.3000n 0 165.3500n {vdd}
+ 166.8000n {vdd} 166.8500n 0 167.8000n 0 167.8500n {vdd}
+ 169.3000n {vdd} 169.3500n 0 170.3000n 0 170.3500n {vdd}
+ 171.8000n {vdd} 171.8500n 0 172.8000n 0 172.8500n {vdd}
+ 174.3000n {vdd} 174.3500n 0 175.3000n 0 175.3500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.5000n {vdd} 6.5500n 0 7.5000n 0 7.5500n {vdd}
+ 9.0500n {vdd} 9.1000n 0 10.0500n 0 10.1000n {vdd}
+ 11.5800n {vdd} 11.6300n 0 12.5800n 0 12.6300n {vdd}
+ 14.1000n {vdd} 14.1500n 0 15.1000n 0 15.1500n {vdd}
+ 16.6200n {vdd} 16.6700n 0 17.6200n 0 17.6700n {vdd}
+ 19.1400n {vdd} 19.1900n 0 20.1400n 0 20.1900n {vdd}
+ 21.6600n {vdd} 21.7100n 0 22.6600n 0 22.7100n {vdd}
+ 24.1800n {vdd} 24.2300n 0 25.1800n 0 25.2300n {vdd}
+ 26.7000n {vdd} 26.7500n 0 27.7000n 0 27.7500n {vdd}
+ 29.2300n {vdd} 29.2800n 0 30.2300n 0 30.2800n {vdd}
+ 31.7500n {vdd} 31.8000n 0 32.7500n 0 32.8000n {vdd}
+ 34.2700n {vdd} 34.3200n 0 35.2700n 0 35.3200n {vdd}
+ 36.7800n {vdd} 36.8300n 0 37.7800n 0 37.8300n {vdd}
+ 39.2880n {vdd} 39.3380n 0 40.2880n 0 40.3380n {vdd}
+ 41.7900n {vdd} 41.8400n 0 42.7900n 0 42.8400n {vdd}
+ 44.2905n {vdd} 44.3405n 0 45.2905n 0 45.3405n {vdd}
+ 46.7910n {vdd} 46.8410n 0 47.7910n 0 47.8410n {vdd}
+ 49.2915n {vdd} 49.3415n 0 50.2915n 0 50.3415n {vdd}
+ 51.7920n {vdd} 51.8420n 0 52.7920n 0 52.8420n {vdd}
+ 54.2925n {vdd} 54.3425n 0 55.2925n 0 55.3425n {vdd}
+ 56.7930n {vdd} 56.8430n 0 57.7930n 0 57.8430n {vdd}
+ 59.2935n {vdd} 59.3435n 0 60.2935n 0 60.3435n {vdd}
+ 61.7940n {vdd} 61.8440n 0 62.7940n 0 62.8440n {vdd}
+ 64.2945n {vdd} 64.3445n 0 65.2945n 0 65.3445n {vdd}
+ 66.7950n {vdd} 66.8450n 0 67.7950n 0 67.8450n {vdd}
+ 69.2955n {vdd} 69.3455n 0 70.2955n 0 70.3455n {vdd}
+ 71.7960n {vdd} 71.8460n 0 72.7960n 0 72.8460n {vdd}
+ 74.2965n {vdd} 74.3465n 0 75.2965n 0 75.3465n {vdd}
+ 76.7970n {vdd} 76.8470n 0 77.7970n 0 77.8470n {vdd}
+ 79.2975n {vdd} 79.3475n 0 80.2975n 0 80.3475n {vdd}
+ 81.7980n {vdd} 81.8480n 0 82.7980n 0 82.8480n {vdd}
+ 84.2985n {vdd} 84.3485n 0 85.2985n 0 85.3485n {vdd}
+ 86.7990n {vdd} 86.8490n 0 87.7990n 0 87.8490n {vdd}
+ 89.2995n {vdd} 89.3495n 0 90.2995n 0 90.3495n {vdd}
+ 91.8000n {vdd} 91.8500n 0 92.8000n 0 92.8500n {vdd}
+ 94.3005n {vdd} 94.3505n 0 95.3005n 0 95.3505n {vdd}
+ 96.8010n {vdd} 96.8510n 0 97.8010n 0 97.8510n {vdd}
+ 99.3015n {vdd} 99.3515n 0 100.3015n 0 100.3515n {vdd}
+ 101.8020n {vdd} 101.8520n 0 102.8020n 0 102.8520n {vdd}
+ 104.3025n {vdd} 104.3525n 0 105.3025n 0 105.3525n {vdd}
+ 106.8030n {vdd} 106.8530n 0 107.8030n 0 107.8530n {vdd}
+ 109.3035n {vdd} 109.3535n 0 110.3035n 0 110.3535n {vdd}
+ 111.8040n {vdd} 111.8540n 0 112.8040n 0 112.8540n {vdd}
+ 114.3045n {vdd} 114.3545n 0 115.3045n 0 115.3545n {vdd}
+ 116.8050n {vdd} 116.8550n 0 117.8050n 0 117.8550n {vdd}
+ 119.3055n {vdd} 119.3555n 0 120.3055n 0 120.3555n {vdd}
+ 121.8060n {vdd} 121.8560n 0 122.8060n 0 122.8560n {vdd}
+ 124.3065n {vdd} 124.3565n 0 125.3065n 0 125.3565n {vdd}
+ 126.8070n {vdd} 126.8570n 0 127.8070n 0 127.8570n {vdd}
+ 129.3075n {vdd} 129.3575n 0 130.3075n 0 130.3575n {vdd}
+ 131.8080n {vdd} 131.8580n 0 132.8080n 0 132.8580n {vdd}
+ 134.3085n {vdd} 134.3585n 0 135.3085n 0 135.3585n {vdd}
+ 136.8090n {vdd} 136.8590n 0 137.8090n 0 137.8590n {vdd}
+ 139.3095n {vdd} 139.3595n 0 140.3095n 0 140.3595n {vdd}
+ 141.8100n {vdd} 141.8600n 0 142.8100n 0 142.8600n {vdd}
+ 144.3120n {vdd} 144.3620n 0 145.3120n 0 145.3620n {vdd}
+ 146.8200n {vdd} 146.8700n 0 147.8200n 0 147.8700n {vdd}
+ 149.6000n {vdd} 149.6500n 0 150.6000n 0 150.6500n {vdd}
+ 151.7995n {vdd} 151.8495n 0 152.7995n 0 152.8495n {vdd}
+ 154.3005n {vdd} 154.3505n 0 155.3005n 0 155.3505n {vdd}
+ 156.7980n {vdd} 156.8480n 0 157.7980n 0 157.8480n {vdd}
+ 159.3020n {vdd} 159.3520n 0 160.3020n 0 160.3520n {vdd}
+ 161.7900n {vdd} 161.8400n 0 162.7900n 0 162.8400n {vdd}
+ 164.3100n {vdd} 164.3600n 0 165.3100n 0 165.3600n {vdd}
+ 166.7750n {vdd} 166.8250n 0 167.7750n 0 167.8250n {vdd}
+ 169.3250n {vdd} 169.3750n 0 170.3250n 0 170.3750n {vdd}
+ 171.7500n {vdd} 171.8000n 0 172.7500n 0 172.8000n {vdd}
+ 174.3500n {vdd} 174.4000n 0 175.3500n 0 175.4000n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
* The reset event's latch is left off rst: on its own 50 ohm from the source, it moved no sample's zero-charge
* phase by more than 0.011 ps (pfdcp_mc, tt, samples 1 and 2), and it makes a charge run at tt 30% longer.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
* reference buffer, loaded by a pulse cell input and the logic clock tree
rbuf refsrc bufin 50
xrb bufin refbuf vdd 0 refbuf
cbuf refbuf 0 40f
.endif

.if (part == 1)
* the curve's far points
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 9.3000n {vdd} 9.3500n 0 10.3000n 0 10.3500n {vdd}
+ 11.8000n {vdd} 11.8500n 0 12.8000n 0 12.8500n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 16.8000n {vdd} 16.8500n 0 17.8000n 0 17.8500n {vdd}
+ 19.3000n {vdd} 19.3500n 0 20.3000n 0 20.3500n {vdd}
+ 21.8000n {vdd} 21.8500n 0 22.8000n 0 22.8500n {vdd}
+ 24.3000n {vdd} 24.3500n 0 25.3000n 0 25.3500n {vdd}
+ 26.8000n {vdd} 26.8500n 0 27.8000n 0 27.8500n {vdd}
+ 29.3000n {vdd} 29.3500n 0 30.3000n 0 30.3500n {vdd}
+ 31.8000n {vdd} 31.8500n 0 32.8000n 0 32.8500n {vdd}
+ 34.3000n {vdd} 34.3500n 0 35.3000n 0 35.3500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8300n {vdd} 6.8800n 0 7.8300n 0 7.8800n {vdd}
+ 9.3500n {vdd} 9.4000n 0 10.3500n 0 10.4000n {vdd}
+ 11.8700n {vdd} 11.9200n 0 12.8700n 0 12.9200n {vdd}
+ 14.4000n {vdd} 14.4500n 0 15.4000n 0 15.4500n {vdd}
+ 16.9200n {vdd} 16.9700n 0 17.9200n 0 17.9700n {vdd}
+ 19.4400n {vdd} 19.4900n 0 20.4400n 0 20.4900n {vdd}
+ 21.9600n {vdd} 22.0100n 0 22.9600n 0 23.0100n {vdd}
+ 24.4800n {vdd} 24.5300n 0 25.4800n 0 25.5300n {vdd}
+ 27.0000n {vdd} 27.0500n 0 28.0000n 0 28.0500n {vdd}
+ 29.5200n {vdd} 29.5700n 0 30.5200n 0 30.5700n {vdd}
+ 32.0500n {vdd} 32.1000n 0 33.0500n 0 33.1000n {vdd}
+ 34.6000n {vdd} 34.6500n 0 35.6000n 0 35.6500n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
* The reset event's latch is left off rst: on its own 50 ohm from the source, it moved no sample's zero-charge
* phase by more than 0.011 ps (pfdcp_mc, tt, samples 1 and 2), and it makes a charge run at tt 30% longer.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 2)
* a full period of phase error, a clearing slot ahead of each point
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 12.0000n {vdd} 12.0500n 0 13.0000n 0 13.0500n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 19.2500n {vdd} 19.3000n 0 20.2500n 0 20.3000n {vdd}
+ 21.5500n {vdd} 21.6000n 0 22.5500n 0 22.6000n {vdd}
+ 26.2500n {vdd} 26.3000n 0 27.2500n 0 27.3000n {vdd}
+ 28.5500n {vdd} 28.6000n 0 29.5500n 0 29.6000n {vdd}
+ 33.0000n {vdd} 33.0500n 0 34.0000n 0 34.0500n {vdd}
+ 35.3000n {vdd} 35.3500n 0 36.3000n 0 36.3500n {vdd}
+ 39.5000n {vdd} 39.5500n 0 40.5000n 0 40.5500n {vdd}
+ 41.8000n {vdd} 41.8500n 0 42.8000n 0 42.8500n {vdd}
+ 45.7500n {vdd} 45.8000n 0 46.7500n 0 46.8000n {vdd}
+ 48.0500n {vdd} 48.1000n 0 49.0500n 0 49.1000n {vdd}
+ 51.7500n {vdd} 51.8000n 0 52.7500n 0 52.8000n {vdd}
+ 54.0500n {vdd} 54.1000n 0 55.0500n 0 55.1000n {vdd}
+ 57.5000n {vdd} 57.5500n 0 58.5000n 0 58.5500n {vdd}
+ 59.8000n {vdd} 59.8500n 0 60.8000n 0 60.8500n {vdd}
+ 63.0000n {vdd} 63.0500n 0 64.0000n 0 64.0500n {vdd}
+ 65.3000n {vdd} 65.3500n 0 66.3000n 0 66.3500n {vdd}
+ 68.2500n {vdd} 68.3000n 0 69.2500n 0 69.3000n {vdd}
+ 70.5500n {vdd} 70.6000n 0 71.5500n 0 71.6000n {vdd}
+ 73.2500n {vdd} 73.3000n 0 74.2500n 0 74.3000n {vdd}
+ 75.5500n {vdd} 75.6000n 0 76.5500n 0 76.6000n {vdd}
+ 78.0000n {vdd} 78.0500n 0 79.0000n 0 79.0500n {vdd}
+ 80.3000n {vdd} 80.3500n 0 81.3000n 0 81.3500n {vdd}
+ 82.5000n {vdd} 82.5500n 0 83.5000n 0 83.5500n {vdd}
+ 84.8000n {vdd} 84.8500n 0 85.8000n 0 85.8500n {vdd}
+ 86.7500n {vdd} 86.8000n 0 87.7500n 0 87.8000n {vdd}
+ 89.3000n {vdd} 89.3500n 0 90.3000n 0 90.3500n {vdd}
+ 91.2500n {vdd} 91.3000n 0 92.2500n 0 92.3000n {vdd}
+ 94.0500n {vdd} 94.1000n 0 95.0500n 0 95.1000n {vdd}
+ 96.0000n {vdd} 96.0500n 0 97.0000n 0 97.0500n {vdd}
+ 99.0500n {vdd} 99.1000n 0 100.0500n 0 100.1000n {vdd}
+ 101.0000n {vdd} 101.0500n 0 102.0000n 0 102.0500n {vdd}
+ 104.3000n {vdd} 104.3500n 0 105.3000n 0 105.3500n {vdd}
+ 106.2500n {vdd} 106.3000n 0 107.2500n 0 107.3000n {vdd}
+ 109.8000n {vdd} 109.8500n 0 110.8000n 0 110.8500n {vdd}
+ 111.7500n {vdd} 111.8000n 0 112.7500n 0 112.8000n {vdd}
+ 115.5500n {vdd} 115.6000n 0 116.5500n 0 116.6000n {vdd}
+ 117.5000n {vdd} 117.5500n 0 118.5000n 0 118.5500n {vdd}
+ 121.5500n {vdd} 121.6000n 0 122.5500n 0 122.6000n {vdd}
+ 123.5000n {vdd} 123.5500n 0 124.5000n 0 124.5500n {vdd}
+ 127.8000n {vdd} 127.8500n 0 128.8000n 0 128.8500n {vdd}
+ 129.7500n {vdd} 129.8000n 0 130.7500n 0 130.8000n {vdd}
+ 134.3000n {vdd} 134.3500n 0 135.3000n 0 135.3500n {vdd}
+ 136.2500n {vdd} 136.3000n 0 137.2500n 0 137.3000n {vdd}
+ 141.0500n {vdd} 141.1000n 0 142.0500n 0 142.1000n {vdd}
+ 143.0000n {vdd} 143.0500n 0 144.0000n 0 144.0500n {vdd}
+ 148.0500n {vdd} 148.1000n 0 149.0500n 0 149.1000n {vdd}
+ 150.0000n {vdd} 150.0500n 0 151.0000n 0 151.0500n {vdd}
+ 155.3000n {vdd} 155.3500n 0 156.3000n 0 156.3500n {vdd}
+ 157.2500n {vdd} 157.3000n 0 158.2500n 0 158.3000n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ 8.7500n {vdd} 8.8000n 0 9.7500n 0 9.8000n {vdd}
+ 14.3000n {vdd} 14.3500n 0 15.3000n 0 15.3500n {vdd}
+ 16.2500n {vdd} 16.3000n 0 17.2500n 0 17.3000n {vdd}
+ 21.5500n {vdd} 21.6000n 0 22.5500n 0 22.6000n {vdd}
+ 23.5000n {vdd} 23.5500n 0 24.5000n 0 24.5500n {vdd}
+ 28.5500n {vdd} 28.6000n 0 29.5500n 0 29.6000n {vdd}
+ 30.5000n {vdd} 30.5500n 0 31.5000n 0 31.5500n {vdd}
+ 35.3000n {vdd} 35.3500n 0 36.3000n 0 36.3500n {vdd}
+ 37.2500n {vdd} 37.3000n 0 38.2500n 0 38.3000n {vdd}
+ 41.8000n {vdd} 41.8500n 0 42.8000n 0 42.8500n {vdd}
+ 43.7500n {vdd} 43.8000n 0 44.7500n 0 44.8000n {vdd}
+ 48.0500n {vdd} 48.1000n 0 49.0500n 0 49.1000n {vdd}
+ 50.0000n {vdd} 50.0500n 0 51.0000n 0 51.0500n {vdd}
+ 54.0500n {vdd} 54.1000n 0 55.0500n 0 55.1000n {vdd}
+ 56.0000n {vdd} 56.0500n 0 57.0000n 0 57.0500n {vdd}
+ 59.8000n {vdd} 59.8500n 0 60.8000n 0 60.8500n {vdd}
+ 61.7500n {vdd} 61.8000n 0 62.7500n 0 62.8000n {vdd}
+ 65.3000n {vdd} 65.3500n 0 66.3000n 0 66.3500n {vdd}
+ 67.2500n {vdd} 67.3000n 0 68.2500n 0 68.3000n {vdd}
+ 70.5500n {vdd} 70.6000n 0 71.5500n 0 71.6000n {vdd}
+ 72.5000n {vdd} 72.5500n 0 73.5000n 0 73.5500n {vdd}
+ 75.5500n {vdd} 75.6000n 0 76.5500n 0 76.6000n {vdd}
+ 77.5000n {vdd} 77.5500n 0 78.5000n 0 78.5500n {vdd}
+ 80.3000n {vdd} 80.3500n 0 81.3000n 0 81.3500n {vdd}
+ 82.2500n {vdd} 82.3000n 0 83.2500n 0 83.3000n {vdd}
+ 84.8000n {vdd} 84.8500n 0 85.8000n 0 85.8500n {vdd}
+ 87.0000n {vdd} 87.0500n 0 88.0000n 0 88.0500n {vdd}
+ 89.3000n {vdd} 89.3500n 0 90.3000n 0 90.3500n {vdd}
+ 91.7500n {vdd} 91.8000n 0 92.7500n 0 92.8000n {vdd}
+ 94.0500n {vdd} 94.1000n 0 95.0500n 0 95.1000n {vdd}
+ 96.7500n {vdd} 96.8000n 0 97.7500n 0 97.8000n {vdd}
+ 99.0500n {vdd} 99.1000n 0 100.0500n 0 100.1000n {vdd}
+ 102.0000n {vdd} 102.0500n 0 103.0000n 0 103.0500n {vdd}
+ 104.3000n {vdd} 104.3500n 0 105.3000n 0 105.3500n {vdd}
+ 107.5000n {vdd} 107.5500n 0 108.5000n 0 108.5500n {vdd}
+ 109.8000n {vdd} 109.8500n 0 110.8000n 0 110.8500n {vdd}
+ 113.2500n {vdd} 113.3000n 0 114.2500n 0 114.3000n {vdd}
+ 115.5500n {vdd} 115.6000n 0 116.5500n 0 116.6000n {vdd}
+ 119.2500n {vdd} 119.3000n 0 120.2500n 0 120.3000n {vdd}
+ 121.5500n {vdd} 121.6000n 0 122.5500n 0 122.6000n {vdd}
+ 125.5000n {vdd} 125.5500n 0 126.5000n 0 126.5500n {vdd}
+ 127.8000n {vdd} 127.8500n 0 128.8000n 0 128.8500n {vdd}
+ 132.0000n {vdd} 132.0500n 0 133.0000n 0 133.0500n {vdd}
+ 134.3000n {vdd} 134.3500n 0 135.3000n 0 135.3500n {vdd}
+ 138.7500n {vdd} 138.8000n 0 139.7500n 0 139.8000n {vdd}
+ 141.0500n {vdd} 141.1000n 0 142.0500n 0 142.1000n {vdd}
+ 145.7500n {vdd} 145.8000n 0 146.7500n 0 146.8000n {vdd}
+ 148.0500n {vdd} 148.1000n 0 149.0500n 0 149.1000n {vdd}
+ 153.0000n {vdd} 153.0500n 0 154.0000n 0 154.0500n {vdd}
+ 155.3000n {vdd} 155.3500n 0 156.3000n 0 156.3500n {vdd}
+ 160.5000n {vdd} 160.5500n 0 161.5000n 0 161.5500n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xpfd refp divp up dn rst vdd 0 pfd
xbb up dn rst sign vdd 0 bbpd
* sign drives one flip-flop input of the logic
csign sign 0 5f
* The reset event's latch is left off rst: on its own 50 ohm from the source, it moved no sample's zero-charge
* phase by more than 0.011 ps (pfdcp_mc, tt, samples 1 and 2), and it makes a charge run at tt 30% longer.
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
xlf vcp vctrl 0 lf
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 3)
* the flip-flop-and-and detector on the same pump, at zero phase
vref refsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ )
vdiv divsrc 0 pwl(
+ 0 {vdd}
+ 1.8000n {vdd} 1.8500n 0 2.8000n 0 2.8500n {vdd}
+ 4.3000n {vdd} 4.3500n 0 5.3000n 0 5.3500n {vdd}
+ 6.8000n {vdd} 6.8500n 0 7.8000n 0 7.8500n {vdd}
+ )
rref refsrc refin 50
rdiv divsrc divin 50
xpr refin refp vdd 0 pulse
xpd divin divp vdd 0 pulse
iref 0 iref 20u
xff refp divp up dn vdd 0 pfd_ffand
xcp up dn iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
xtr iref vdd 0 0 0 0 0 0 0 0 0 0 0 vcp vdd 0 cp_trim
vhold vcp 0 0.575
.ic v(up)=0 v(dn)=0
.endif

.if (part == 4)
* pump alone, up and dn driven in dc
iref 0 iref 20u
xcp usw dsw iref vdd 0 0 0 0 0 0 vcp vdd 0 cp
* the trim's own current passes vtr
xtr iref vdd 0 0 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimout vdd 0 cp_trim
vtr vcp trimout 0
vhold vcp 0 0.575
vusw usw 0 0
vdsw dsw 0 0
vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
.endif

.control
set num_threads=1
set filetype=binary
* one transient through the curve below 30 ps, the sign's ramp and the sign steps; with 5 ps steps the 0.5 ps grid's charge
* ripples by about 0.5 ps times Icp, with a period of 5 ps in phase
tran 1p 176.0000n 0 5p
write curve.raw v(refp) v(divp) v(up) v(dn) v(sign) i(vhold)
destroy all
alterparam part=1
reset
tran 1p 36.0000n 0 20p
write far.raw v(up) v(dn) i(vhold)
destroy all
alterparam part=2
reset
tran 1p 162.0000n 0 80p
write sweep.raw v(refp) v(divp) i(vhold)
destroy all
alterparam part=3
reset
tran 1p 8.5000n 0 5p
write ffand.raw v(up) v(dn)
destroy all
* pump currents and switch turn-on, 10% of the pump current, from dc
alterparam part=4
reset
echo "* offset trim" > trim.txt
dc vhold 0.3 0.85275 0.275
let vd = v(vdd)[0]
set vds = "$&vd"
let x = i(vhold)[1]
echo "off_a = $&x" > pump.txt
let x = -i(vtr)[0]
echo "trim_300mv_p0_a = $&x" >> trim.txt
let x = -i(vtr)[1]
echo "trim_575mv_p0_a = $&x" >> trim.txt
let x = -i(vtr)[2]
echo "trim_850mv_p0_a = $&x" >> trim.txt
alter vusw dc=$vds
dc vhold 0.3 0.85275 0.275
let x = i(vhold)[0]
echo "up_300mv_a = $&x" >> trim.txt
let x = i(vhold)[1]
echo "up_575mv_a = $&x" >> trim.txt
let x = i(vhold)[2]
echo "up_850mv_a = $&x" >> trim.txt
let x = i(vhold)[1]
echo "up_a = $&x" >> pump.txt
alter vusw dc=0
alter vdsw dc=$vds
dc vhold 0.3 0.85275 0.275
let x = i(vhold)[0]
echo "dn_300mv_a = $&x" >> trim.txt
let x = i(vhold)[1]
echo "dn_575mv_a = $&x" >> trim.txt
let x = i(vhold)[2]
echo "dn_850mv_a = $&x" >> trim.txt
let x = i(vhold)[1]
echo "dn_a = $&x" >> pump.txt
alter vdsw dc=0
alter vtrim0 dc=$vds
alter vtrim1 dc=$vds
alter vtrim2 dc=$vds
alter vtrim3 dc=$vds
alter vtrim4 dc=$vds
alter vtrim5 dc=$vds
alter vtrim6 dc=$vds
alter vtrim7 dc=0
dc vhold 0.3 0.85275 0.275
let x = -i(vtr)[0]
echo "trim_300mv_p127_a = $&x" >> trim.txt
let x = -i(vtr)[1]
echo "trim_575mv_p127_a = $&x" >> trim.txt
let x = -i(vtr)[2]
echo "trim_850mv_p127_a = $&x" >> trim.txt
alter vtrim0 dc=0
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0
alter vtrim4 dc=0
alter vtrim5 dc=0
alter vtrim6 dc=0
alter vtrim7 dc=$vds
dc vhold 0.3 0.85275 0.275
let x = -i(vtr)[0]
echo "trim_300mv_m128_a = $&x" >> trim.txt
let x = -i(vtr)[1]
echo "trim_575mv_m128_a = $&x" >> trim.txt
let x = -i(vtr)[2]
echo "trim_850mv_m128_a = $&x" >> trim.txt
alter vtrim0 dc=$vds
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0
alter vtrim4 dc=0
alter vtrim5 dc=0
alter vtrim6 dc=0
alter vtrim7 dc=0
dc vhold 0.3 0.85275 0.275
let x = -i(vtr)[0]
echo "trim_300mv_p1_a = $&x" >> trim.txt
let x = -i(vtr)[1]
echo "trim_575mv_p1_a = $&x" >> trim.txt
let x = -i(vtr)[2]
echo "trim_850mv_p1_a = $&x" >> trim.txt
alter vtrim0 dc=$vds
alter vtrim1 dc=$vds
alter vtrim2 dc=$vds
alter vtrim3 dc=$vds
alter vtrim4 dc=$vds
alter vtrim5 dc=$vds
alter vtrim6 dc=$vds
alter vtrim7 dc=$vds
dc vhold 0.3 0.85275 0.275
let x = -i(vtr)[0]
echo "trim_300mv_m1_a = $&x" >> trim.txt
let x = -i(vtr)[1]
echo "trim_575mv_m1_a = $&x" >> trim.txt
let x = -i(vtr)[2]
echo "trim_850mv_m1_a = $&x" >> trim.txt
alter vtrim0 dc=0
alter vtrim1 dc=0
alter vtrim2 dc=0
alter vtrim3 dc=0
alter vtrim4 dc=0
alter vtrim5 dc=0
alter vtrim6 dc=0
alter vtrim7 dc=0
alter vhold dc=0.575
alter vdsw dc=0
dc vusw 0 $vds 0.002
let thr = 0.1*i(vhold)[length(i(vhold))-1]
meas dc ton_up find v(usw) when i(vhold)=$&thr
echo "ton_up_v = $&ton_up" >> pump.txt
alter vusw dc=0
dc vdsw 0 $vds 0.002
let thr = 0.1*i(vhold)[length(i(vhold))-1]
meas dc ton_dn find v(dsw) when i(vhold)=$&thr
echo "ton_dn_v = $&ton_dn" >> pump.txt
.endc
.end
