* DTC delay by fine bit and tap end at both polarities under mismatch, written by bench/dtc/dtc_deck.py

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* reference through a kit buffer
Vref ref_src 0 PULSE(0 {vdd} 0.3n 30p 30p 4.970n 10.0n)
Xrefbuf ref ref_src vdd vss sg13g2_buf_4

* codes, changed after each falling reference edge
* Each bit comes through about 2 kOhm of rppd, the output resistance of a small kit buffer.
* Twenty kit buffers would add 80 MOS devices to the 200 that the run evaluates.
Vk0 k0_src 0 PWL(0 {vdd*0} 135.500n {vdd*0} 135.530n {vdd*1} 155.500n {vdd*1} 155.530n {vdd*0}
+ 475.500n {vdd*0} 475.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0})
Vk1 k1_src 0 PWL(0 {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 355.500n {vdd*0} 355.530n {vdd*1}
+ 475.500n {vdd*1} 475.530n {vdd*0})
Vk2 k2_src 0 PWL(0 {vdd*0} 155.500n {vdd*0} 155.530n {vdd*1} 175.500n {vdd*1} 175.530n {vdd*0}
+ 495.500n {vdd*0} 495.530n {vdd*1} 515.500n {vdd*1} 515.530n {vdd*0})
Vk3 k3_src 0 PWL(0 {vdd*0} 175.500n {vdd*0} 175.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 515.500n {vdd*0} 515.530n {vdd*1} 535.500n {vdd*1} 535.530n {vdd*0})
Vk4 k4_src 0 PWL(0 {vdd*0} 195.500n {vdd*0} 195.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0}
+ 535.500n {vdd*0} 535.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0})
Vk5 k5_src 0 PWL(0 {vdd*0} 215.500n {vdd*0} 215.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0}
+ 555.500n {vdd*0} 555.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0})
Vk6 k6_src 0 PWL(0 {vdd*0} 235.500n {vdd*0} 235.530n {vdd*1} 255.500n {vdd*1} 255.530n {vdd*0}
+ 575.500n {vdd*0} 575.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0})
Vk7 k7_src 0 PWL(0 {vdd*0} 255.500n {vdd*0} 255.530n {vdd*1} 275.500n {vdd*1} 275.530n {vdd*0}
+ 595.500n {vdd*0} 595.530n {vdd*1} 615.500n {vdd*1} 615.530n {vdd*0})
Vk8 k8_src 0 PWL(0 {vdd*0} 275.500n {vdd*0} 275.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 615.500n {vdd*0} 615.530n {vdd*1} 635.500n {vdd*1} 635.530n {vdd*0})
Vk9 k9_src 0 PWL(0 {vdd*0} 295.500n {vdd*0} 295.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0}
+ 635.500n {vdd*0} 635.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0})
Vk10 k10_src 0 PWL(0 {vdd*0} 315.500n {vdd*0} 315.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0}
+ 655.500n {vdd*0} 655.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0})
Vk11 k11_src 0 PWL(0 {vdd*0} 335.500n {vdd*0} 335.530n {vdd*1} 355.500n {vdd*1} 355.530n {vdd*0}
+ 675.500n {vdd*0} 675.530n {vdd*1})
Vf0 f0_src 0 PWL(0 {vdd*0} 25.500n {vdd*0} 25.530n {vdd*1} 35.500n {vdd*1} 35.530n {vdd*0}
+ 95.500n {vdd*0} 95.530n {vdd*1} 115.500n {vdd*1} 115.530n {vdd*0} 125.500n {vdd*0}
+ 125.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0} 145.530n {vdd*1}
+ 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1} 175.500n {vdd*1}
+ 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0} 225.500n {vdd*0}
+ 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0} 245.530n {vdd*1}
+ 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1} 275.500n {vdd*1}
+ 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0} 325.500n {vdd*0}
+ 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0} 345.530n {vdd*1}
+ 355.500n {vdd*1} 355.530n {vdd*0} 365.500n {vdd*0} 365.530n {vdd*1} 375.500n {vdd*1}
+ 375.530n {vdd*0} 435.500n {vdd*0} 435.530n {vdd*1} 455.500n {vdd*1} 455.530n {vdd*0}
+ 465.500n {vdd*0} 465.530n {vdd*1} 475.500n {vdd*1} 475.530n {vdd*0} 485.500n {vdd*0}
+ 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0} 505.500n {vdd*0} 505.530n {vdd*1}
+ 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0} 525.530n {vdd*1} 535.500n {vdd*1}
+ 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0}
+ 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0} 585.500n {vdd*0}
+ 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0} 605.500n {vdd*0} 605.530n {vdd*1}
+ 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0} 625.530n {vdd*1} 635.500n {vdd*1}
+ 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0}
+ 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0} 685.500n {vdd*0}
+ 685.530n {vdd*1})
Vf1 f1_src 0 PWL(0 {vdd*0} 35.500n {vdd*0} 35.530n {vdd*1} 45.500n {vdd*1} 45.530n {vdd*0}
+ 95.500n {vdd*0} 95.530n {vdd*1} 115.500n {vdd*1} 115.530n {vdd*0} 125.500n {vdd*0}
+ 125.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0} 145.530n {vdd*1}
+ 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1} 175.500n {vdd*1}
+ 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0} 225.500n {vdd*0}
+ 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0} 245.530n {vdd*1}
+ 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1} 275.500n {vdd*1}
+ 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0} 325.500n {vdd*0}
+ 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0} 345.530n {vdd*1}
+ 355.500n {vdd*1} 355.530n {vdd*0} 375.500n {vdd*0} 375.530n {vdd*1} 385.500n {vdd*1}
+ 385.530n {vdd*0} 435.500n {vdd*0} 435.530n {vdd*1} 455.500n {vdd*1} 455.530n {vdd*0}
+ 465.500n {vdd*0} 465.530n {vdd*1} 475.500n {vdd*1} 475.530n {vdd*0} 485.500n {vdd*0}
+ 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0} 505.500n {vdd*0} 505.530n {vdd*1}
+ 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0} 525.530n {vdd*1} 535.500n {vdd*1}
+ 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0}
+ 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0} 585.500n {vdd*0}
+ 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0} 605.500n {vdd*0} 605.530n {vdd*1}
+ 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0} 625.530n {vdd*1} 635.500n {vdd*1}
+ 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0}
+ 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0} 685.500n {vdd*0}
+ 685.530n {vdd*1})
Vf2 f2_src 0 PWL(0 {vdd*0} 45.500n {vdd*0} 45.530n {vdd*1} 55.500n {vdd*1} 55.530n {vdd*0}
+ 95.500n {vdd*0} 95.530n {vdd*1} 115.500n {vdd*1} 115.530n {vdd*0} 125.500n {vdd*0}
+ 125.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0} 145.530n {vdd*1}
+ 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1} 175.500n {vdd*1}
+ 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0} 225.500n {vdd*0}
+ 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0} 245.530n {vdd*1}
+ 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1} 275.500n {vdd*1}
+ 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0} 325.500n {vdd*0}
+ 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0} 345.530n {vdd*1}
+ 355.500n {vdd*1} 355.530n {vdd*0} 385.500n {vdd*0} 385.530n {vdd*1} 395.500n {vdd*1}
+ 395.530n {vdd*0} 435.500n {vdd*0} 435.530n {vdd*1} 455.500n {vdd*1} 455.530n {vdd*0}
+ 465.500n {vdd*0} 465.530n {vdd*1} 475.500n {vdd*1} 475.530n {vdd*0} 485.500n {vdd*0}
+ 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0} 505.500n {vdd*0} 505.530n {vdd*1}
+ 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0} 525.530n {vdd*1} 535.500n {vdd*1}
+ 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0}
+ 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0} 585.500n {vdd*0}
+ 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0} 605.500n {vdd*0} 605.530n {vdd*1}
+ 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0} 625.530n {vdd*1} 635.500n {vdd*1}
+ 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0}
+ 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0} 685.500n {vdd*0}
+ 685.530n {vdd*1})
Vf3 f3_src 0 PWL(0 {vdd*0} 55.500n {vdd*0} 55.530n {vdd*1} 65.500n {vdd*1} 65.530n {vdd*0}
+ 95.500n {vdd*0} 95.530n {vdd*1} 115.500n {vdd*1} 115.530n {vdd*0} 125.500n {vdd*0}
+ 125.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0} 145.530n {vdd*1}
+ 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1} 175.500n {vdd*1}
+ 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0} 225.500n {vdd*0}
+ 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0} 245.530n {vdd*1}
+ 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1} 275.500n {vdd*1}
+ 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0} 325.500n {vdd*0}
+ 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0} 345.530n {vdd*1}
+ 355.500n {vdd*1} 355.530n {vdd*0} 395.500n {vdd*0} 395.530n {vdd*1} 405.500n {vdd*1}
+ 405.530n {vdd*0} 435.500n {vdd*0} 435.530n {vdd*1} 455.500n {vdd*1} 455.530n {vdd*0}
+ 465.500n {vdd*0} 465.530n {vdd*1} 475.500n {vdd*1} 475.530n {vdd*0} 485.500n {vdd*0}
+ 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0} 505.500n {vdd*0} 505.530n {vdd*1}
+ 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0} 525.530n {vdd*1} 535.500n {vdd*1}
+ 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0}
+ 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0} 585.500n {vdd*0}
+ 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0} 605.500n {vdd*0} 605.530n {vdd*1}
+ 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0} 625.530n {vdd*1} 635.500n {vdd*1}
+ 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0}
+ 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0} 685.500n {vdd*0}
+ 685.530n {vdd*1})
Vf4 f4_src 0 PWL(0 {vdd*0} 65.500n {vdd*0} 65.530n {vdd*1} 75.500n {vdd*1} 75.530n {vdd*0}
+ 95.500n {vdd*0} 95.530n {vdd*1} 115.500n {vdd*1} 115.530n {vdd*0} 125.500n {vdd*0}
+ 125.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0} 145.530n {vdd*1}
+ 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1} 175.500n {vdd*1}
+ 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1} 195.530n {vdd*0}
+ 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0} 225.500n {vdd*0}
+ 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0} 245.530n {vdd*1}
+ 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1} 275.500n {vdd*1}
+ 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1} 295.530n {vdd*0}
+ 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0} 325.500n {vdd*0}
+ 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0} 345.530n {vdd*1}
+ 355.500n {vdd*1} 355.530n {vdd*0} 405.500n {vdd*0} 405.530n {vdd*1} 415.500n {vdd*1}
+ 415.530n {vdd*0} 435.500n {vdd*0} 435.530n {vdd*1} 455.500n {vdd*1} 455.530n {vdd*0}
+ 465.500n {vdd*0} 465.530n {vdd*1} 475.500n {vdd*1} 475.530n {vdd*0} 485.500n {vdd*0}
+ 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0} 505.500n {vdd*0} 505.530n {vdd*1}
+ 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0} 525.530n {vdd*1} 535.500n {vdd*1}
+ 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1} 555.500n {vdd*1} 555.530n {vdd*0}
+ 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1} 575.530n {vdd*0} 585.500n {vdd*0}
+ 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0} 605.500n {vdd*0} 605.530n {vdd*1}
+ 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0} 625.530n {vdd*1} 635.500n {vdd*1}
+ 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1} 655.500n {vdd*1} 655.530n {vdd*0}
+ 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1} 675.530n {vdd*0} 685.500n {vdd*0}
+ 685.530n {vdd*1})
Vf5 f5_src 0 PWL(0 {vdd*0} 75.500n {vdd*0} 75.530n {vdd*1} 85.500n {vdd*1} 85.530n {vdd*0}
+ 105.500n {vdd*0} 105.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0}
+ 145.530n {vdd*1} 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1}
+ 175.500n {vdd*1} 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1}
+ 195.530n {vdd*0} 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0}
+ 225.500n {vdd*0} 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0}
+ 245.530n {vdd*1} 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1}
+ 275.500n {vdd*1} 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1}
+ 295.530n {vdd*0} 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0}
+ 325.500n {vdd*0} 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0}
+ 345.530n {vdd*1} 355.500n {vdd*1} 355.530n {vdd*0} 415.500n {vdd*0} 415.530n {vdd*1}
+ 425.500n {vdd*1} 425.530n {vdd*0} 445.500n {vdd*0} 445.530n {vdd*1} 475.500n {vdd*1}
+ 475.530n {vdd*0} 485.500n {vdd*0} 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0}
+ 505.500n {vdd*0} 505.530n {vdd*1} 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0}
+ 525.530n {vdd*1} 535.500n {vdd*1} 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1}
+ 555.500n {vdd*1} 555.530n {vdd*0} 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1}
+ 575.530n {vdd*0} 585.500n {vdd*0} 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0}
+ 605.500n {vdd*0} 605.530n {vdd*1} 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0}
+ 625.530n {vdd*1} 635.500n {vdd*1} 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1}
+ 655.500n {vdd*1} 655.530n {vdd*0} 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1}
+ 675.530n {vdd*0} 685.500n {vdd*0} 685.530n {vdd*1})
Vf6 f6_src 0 PWL(0 {vdd*0} 85.500n {vdd*0} 85.530n {vdd*1} 95.500n {vdd*1} 95.530n {vdd*0}
+ 115.500n {vdd*0} 115.530n {vdd*1} 135.500n {vdd*1} 135.530n {vdd*0} 145.500n {vdd*0}
+ 145.530n {vdd*1} 155.500n {vdd*1} 155.530n {vdd*0} 165.500n {vdd*0} 165.530n {vdd*1}
+ 175.500n {vdd*1} 175.530n {vdd*0} 185.500n {vdd*0} 185.530n {vdd*1} 195.500n {vdd*1}
+ 195.530n {vdd*0} 205.500n {vdd*0} 205.530n {vdd*1} 215.500n {vdd*1} 215.530n {vdd*0}
+ 225.500n {vdd*0} 225.530n {vdd*1} 235.500n {vdd*1} 235.530n {vdd*0} 245.500n {vdd*0}
+ 245.530n {vdd*1} 255.500n {vdd*1} 255.530n {vdd*0} 265.500n {vdd*0} 265.530n {vdd*1}
+ 275.500n {vdd*1} 275.530n {vdd*0} 285.500n {vdd*0} 285.530n {vdd*1} 295.500n {vdd*1}
+ 295.530n {vdd*0} 305.500n {vdd*0} 305.530n {vdd*1} 315.500n {vdd*1} 315.530n {vdd*0}
+ 325.500n {vdd*0} 325.530n {vdd*1} 335.500n {vdd*1} 335.530n {vdd*0} 345.500n {vdd*0}
+ 345.530n {vdd*1} 355.500n {vdd*1} 355.530n {vdd*0} 425.500n {vdd*0} 425.530n {vdd*1}
+ 435.500n {vdd*1} 435.530n {vdd*0} 455.500n {vdd*0} 455.530n {vdd*1} 475.500n {vdd*1}
+ 475.530n {vdd*0} 485.500n {vdd*0} 485.530n {vdd*1} 495.500n {vdd*1} 495.530n {vdd*0}
+ 505.500n {vdd*0} 505.530n {vdd*1} 515.500n {vdd*1} 515.530n {vdd*0} 525.500n {vdd*0}
+ 525.530n {vdd*1} 535.500n {vdd*1} 535.530n {vdd*0} 545.500n {vdd*0} 545.530n {vdd*1}
+ 555.500n {vdd*1} 555.530n {vdd*0} 565.500n {vdd*0} 565.530n {vdd*1} 575.500n {vdd*1}
+ 575.530n {vdd*0} 585.500n {vdd*0} 585.530n {vdd*1} 595.500n {vdd*1} 595.530n {vdd*0}
+ 605.500n {vdd*0} 605.530n {vdd*1} 615.500n {vdd*1} 615.530n {vdd*0} 625.500n {vdd*0}
+ 625.530n {vdd*1} 635.500n {vdd*1} 635.530n {vdd*0} 645.500n {vdd*0} 645.530n {vdd*1}
+ 655.500n {vdd*1} 655.530n {vdd*0} 665.500n {vdd*0} 665.530n {vdd*1} 675.500n {vdd*1}
+ 675.530n {vdd*0} 685.500n {vdd*0} 685.530n {vdd*1})
Vs s_src 0 PWL(0 {vdd*0} 355.500n {vdd*0} 355.530n {vdd*1})
Xrk0 k0_src k0 vss rppd w=0.5u l=4u
Xrk1 k1_src k1 vss rppd w=0.5u l=4u
Xrk2 k2_src k2 vss rppd w=0.5u l=4u
Xrk3 k3_src k3 vss rppd w=0.5u l=4u
Xrk4 k4_src k4 vss rppd w=0.5u l=4u
Xrk5 k5_src k5 vss rppd w=0.5u l=4u
Xrk6 k6_src k6 vss rppd w=0.5u l=4u
Xrk7 k7_src k7 vss rppd w=0.5u l=4u
Xrk8 k8_src k8 vss rppd w=0.5u l=4u
Xrk9 k9_src k9 vss rppd w=0.5u l=4u
Xrk10 k10_src k10 vss rppd w=0.5u l=4u
Xrk11 k11_src k11 vss rppd w=0.5u l=4u
Xrf0 f0_src f0 vss rppd w=0.5u l=4u
Xrf1 f1_src f1 vss rppd w=0.5u l=4u
Xrf2 f2_src f2 vss rppd w=0.5u l=4u
Xrf3 f3_src f3 vss rppd w=0.5u l=4u
Xrf4 f4_src f4 vss rppd w=0.5u l=4u
Xrf5 f5_src f5 vss rppd w=0.5u l=4u
Xrf6 f6_src f6 vss rppd w=0.5u l=4u
Xrs s_src s vss rppd w=0.5u l=4u
Xtrim trim vdd vss sg13g2_tielo

Xdtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss dtc

* next stages
Xen en vdd vss sg13g2_tiehi
Xpulser ref_dtc en sel vdd vss edge_pulser
Xc2c_inj inj inj_p inj_n vcc vdd vss cmos2cml
Xc2c_clk tdc_clk clk_p clk_n vcc vdd vss cmos2cml

* wires
cw_ref ref 0 8f $ reference pin to the DTC, 40 um
cw_k0 k0 0 6f $ logic to DTC, 30 um
cw_k1 k1 0 6f $ logic to DTC, 30 um
cw_k2 k2 0 6f $ logic to DTC, 30 um
cw_k3 k3 0 6f $ logic to DTC, 30 um
cw_k4 k4 0 6f $ logic to DTC, 30 um
cw_k5 k5 0 6f $ logic to DTC, 30 um
cw_k6 k6 0 6f $ logic to DTC, 30 um
cw_k7 k7 0 6f $ logic to DTC, 30 um
cw_k8 k8 0 6f $ logic to DTC, 30 um
cw_k9 k9 0 6f $ logic to DTC, 30 um
cw_k10 k10 0 6f $ logic to DTC, 30 um
cw_k11 k11 0 6f $ logic to DTC, 30 um
cw_f0 f0 0 6f $ logic to DTC, 30 um
cw_f1 f1 0 6f $ logic to DTC, 30 um
cw_f2 f2 0 6f $ logic to DTC, 30 um
cw_f3 f3 0 6f $ logic to DTC, 30 um
cw_f4 f4 0 6f $ logic to DTC, 30 um
cw_f5 f5 0 6f $ logic to DTC, 30 um
cw_f6 f6 0 6f $ logic to DTC, 30 um
cw_s s 0 6f $ logic to DTC, 30 um
cw_trim trim 0 6f $ logic to DTC, 30 um
cw_ref_dtc ref_dtc 0 3f $ DTC to pulser, 15 um
cw_inj inj 0 4f $ DTC to its converter, 20 um
cw_tdc_clk tdc_clk 0 6f $ DTC to its converter and the TDC flop, 30 um
cw_sel sel 0 3f $ pulser output, 15 um (its converter loads the pulser, not the DTC)
cw_inj_p inj_p 0 4f $ converter to mux or TDC, 20 um
cw_inj_n inj_n 0 4f $ converter to mux or TDC, 20 um
cw_clk_p clk_p 0 4f $ converter to mux or TDC, 20 um
cw_clk_n clk_n 0 4f $ converter to mux or TDC, 20 um

* trtol sets the step on every edge (3 to 10 ps). The default timed every edge 61 ps late.
* Each timed edge runs at trtol=0.2 from its reference edge to the first time point past
* its injected edge, and the rest of the period at trtol=1.
* The cap only acts while the circuit rests between edges. A 1 ns cap stopped a fast run
* on a timestep too small at a reference edge, since the smallest step is 1e-11 of the cap.
.options method=trap trtol=0.2
.tran 5p 700.300n 0 0.2n
.control
let window = 5n

* codes of every edge
compose tap values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 1 1 1 1 1 1 1 1 1 1 1 1 0 0 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11
compose fine values 0 0 0 1 2 4 8 16 32 64 31 63 96 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 1 2 4 8 16 32 64 31 63 96 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127 0 127
compose polarity values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* warm-up edges
option trtol=1
stop when time = 20.300n
run
let first = 2
* A stopped transient starts again from zero on resume, so the loop must not go on.
if time[length(time)-1] < 20.300n - 1p
  echo dtc_stopped 0
  let first = 70
end
let half = v(vdd)[0]/2

* timed edges
let n = first
while n < 70
  let launch = 0.3n + n*10.0n
  let limit = launch + window
  delete all
  if polarity[n] = 0
    stop when v(inj) > $&half
  else
    stop when v(inj) < $&half
  end
  stop when time = $&limit
  option trtol=0.2
  resume
  if time[length(time)-1] < launch + 1p
    echo dtc_stopped $&n
    break
  end
  delete all
  option trtol=1
  let next = 700.300n
  if n < 69
    let next = launch + 10.0n
    stop when time = $&next
  end
  resume
  if time[length(time)-1] < next - 1p
    echo dtc_stopped $&n
    break
  end
  let n = n + 1
end
rusage time totiter traniter tranpoints trantime

* every edge from the reference pin to inj
* The delay is measured as one interval, since a measured time keeps six digits.
* It is reset first, because a failed measure keeps its old value.
let n = 2
while n < 70
  let launch = 0.3n + n*10.0n
  let delay = -1
  if polarity[n] = 0
    meas tran delay trig v(ref) val=$&half td=$&launch rise=1 targ v(inj) val=$&half td=$&launch rise=1
  else
    meas tran delay trig v(ref) val=$&half td=$&launch rise=1 targ v(inj) val=$&half td=$&launch fall=1
  end
  if delay > window
    let delay = -1
  end
  let delay = delay*1e12
  let whole = floor(delay)
  let thousandths = floor((delay - whole)*1000 + 0.5)
  let code_tap = tap[n]
  let code_fine = fine[n]
  let code_polarity = polarity[n]
  echo dtc_edge $&n $&code_tap $&code_fine $&code_polarity $&whole $&thousandths
  let n = n + 1
end
.endc
.end
