* judcel_edcvsl2_and4_1 skew bench at fan-out 4, written by python -m judcel.benches

* Supplies and clock: 100 MHz, 100 ps 20-80% edges, low first. The cell has a supply of its own.
Vdd vpwr 0 {vdd}
Vdut vdut 0 {vdd}
Vgnd vgnd 0 0
Vclk clk 0 pwl(
+ 0.0000n {0*vdd} 5.0000n {0*vdd} 5.1667n {1*vdd} 10.0000n {1*vdd} 10.1667n {0*vdd} 15.0000n {0*vdd}
+ 15.1667n {1*vdd} 20.0000n {1*vdd} 20.1667n {0*vdd} 25.0000n {0*vdd} 25.1667n {1*vdd} 30.0000n {1*vdd}
+ 30.1667n {0*vdd} 35.0000n {0*vdd} 35.1667n {1*vdd} 40.0000n {1*vdd} 40.1667n {0*vdd} 45.0000n {0*vdd}
+ 45.1667n {1*vdd} 50.0000n {1*vdd} 50.1667n {0*vdd} 55.0000n {0*vdd} 55.1667n {1*vdd} 60.0000n {1*vdd}
+ 60.1667n {0*vdd} 65.0000n {0*vdd} 65.1667n {1*vdd} 70.0000n {1*vdd} 70.1667n {0*vdd} 75.0000n {0*vdd}
+ 75.1667n {1*vdd} 80.0000n {1*vdd} 80.1667n {0*vdd} 85.0000n {0*vdd} 85.1667n {1*vdd} 90.0000n {1*vdd}
+ 90.1667n {0*vdd} 95.0000n {0*vdd} 95.1667n {1*vdd} 100.0000n {1*vdd} 100.1667n {0*vdd} 105.0000n {0*vdd}
+ 105.1667n {1*vdd} 110.0000n {1*vdd} 110.1667n {0*vdd} 115.0000n {0*vdd} 115.1667n {1*vdd} 120.0000n {1*vdd}
+ 120.1667n {0*vdd} 125.0000n {0*vdd} 125.1667n {1*vdd} 130.0000n {1*vdd} 130.1667n {0*vdd} 135.0000n {0*vdd}
+ 135.1667n {1*vdd} 140.0000n {1*vdd} 140.1667n {0*vdd} 145.0000n {0*vdd} 145.1667n {1*vdd} 150.0000n {1*vdd}
+ 150.1667n {0*vdd} 155.0000n {0*vdd} 155.1667n {1*vdd} 160.0000n {1*vdd} 160.1667n {0*vdd} 165.0000n {0*vdd}
+ 165.1667n {1*vdd} 170.0000n {1*vdd} 170.1667n {0*vdd} 175.0000n {0*vdd} 175.1667n {1*vdd} 180.0000n {1*vdd}
+ 180.1667n {0*vdd} 185.0000n {0*vdd} 185.1667n {1*vdd} 190.0000n {1*vdd} 190.1667n {0*vdd} 195.0000n {0*vdd}
+ 195.1667n {1*vdd} 200.0000n {1*vdd} 200.1667n {0*vdd} 205.0000n {0*vdd} 205.1667n {1*vdd} 210.0000n {1*vdd}
+ 210.1667n {0*vdd} 215.0000n {0*vdd} 215.1667n {1*vdd} 220.0000n {1*vdd} 220.1667n {0*vdd} 225.0000n {0*vdd}
+ 225.1667n {1*vdd} 230.0000n {1*vdd} 230.1667n {0*vdd} 235.0000n {0*vdd} 235.1667n {1*vdd} 240.0000n {1*vdd}
+ 240.1667n {0*vdd} 245.0000n {0*vdd} 245.1667n {1*vdd} 250.0000n {1*vdd} 250.1667n {0*vdd} 255.0000n {0*vdd}
+ 255.1667n {1*vdd} 260.0000n {1*vdd} 260.1667n {0*vdd} 265.0000n {0*vdd} 265.1667n {1*vdd} 270.0000n {1*vdd}
+ 270.1667n {0*vdd} 275.0000n {0*vdd} 275.1667n {1*vdd} 280.0000n {1*vdd} 280.1667n {0*vdd} 285.0000n {0*vdd}
+ 285.1667n {1*vdd} 290.0000n {1*vdd} 290.1667n {0*vdd} 295.0000n {0*vdd} 295.1667n {1*vdd} 300.0000n {1*vdd}
+ 300.1667n {0*vdd} 305.0000n {0*vdd} 305.1667n {1*vdd} 310.0000n {1*vdd} 310.1667n {0*vdd} 315.0000n {0*vdd}
+ 315.1667n {1*vdd} 320.0000n {1*vdd} 320.1667n {0*vdd} 325.0000n {0*vdd} 325.1667n {1*vdd} 330.0000n {1*vdd}
+ 330.1667n {0*vdd} 335.0000n {0*vdd} 335.1667n {1*vdd} 340.0000n {1*vdd} 340.1667n {0*vdd} 345.0000n {0*vdd}
+ 345.1667n {1*vdd} 350.0000n {1*vdd} 350.1667n {0*vdd} 355.0000n {0*vdd} 355.1667n {1*vdd} 360.0000n {1*vdd}
+ 360.1667n {0*vdd} 365.0000n {0*vdd} 365.1667n {1*vdd} 370.0000n {1*vdd} 370.1667n {0*vdd} 375.0000n {0*vdd}
+ 375.1667n {1*vdd} 380.0000n {1*vdd} 380.1667n {0*vdd} 385.0000n {0*vdd} 385.1667n {1*vdd} 390.0000n {1*vdd}
+ 390.1667n {0*vdd} 395.0000n {0*vdd} 395.1667n {1*vdd} 400.0000n {1*vdd} 400.1667n {0*vdd} 405.0000n {0*vdd}
+ 405.1667n {1*vdd} 410.0000n {1*vdd} 410.1667n {0*vdd} 415.0000n {0*vdd} 415.1667n {1*vdd} 420.0000n {1*vdd}
+ 420.1667n {0*vdd} 425.0000n {0*vdd} 425.1667n {1*vdd} 430.0000n {1*vdd} 430.1667n {0*vdd} 435.0000n {0*vdd}
+ 435.1667n {1*vdd} 440.0000n {1*vdd} 440.1667n {0*vdd} 445.0000n {0*vdd} 445.1667n {1*vdd} 450.0000n {1*vdd}
+ 450.1667n {0*vdd} 455.0000n {0*vdd} 455.1667n {1*vdd} 460.0000n {1*vdd} 460.1667n {0*vdd} 465.0000n {0*vdd}
+ 465.1667n {1*vdd} 470.0000n {1*vdd} 470.1667n {0*vdd} 475.0000n {0*vdd} 475.1667n {1*vdd} 480.0000n {1*vdd}
+ 480.1667n {0*vdd} 485.0000n {0*vdd} 485.1667n {1*vdd} 490.0000n {1*vdd} 490.1667n {0*vdd} 495.0000n {0*vdd}
+ 495.1667n {1*vdd} 500.0000n {1*vdd} 500.1667n {0*vdd} 505.0000n {0*vdd} 505.1667n {1*vdd} 510.0000n {1*vdd}
+ 510.1667n {0*vdd} 515.0000n {0*vdd} 515.1667n {1*vdd} 520.0000n {1*vdd} 520.1667n {0*vdd} 525.0000n {0*vdd}
+ 525.1667n {1*vdd} 530.0000n {1*vdd} 530.1667n {0*vdd} 535.0000n {0*vdd} 535.1667n {1*vdd} 540.0000n {1*vdd}
+ 540.1667n {0*vdd} 545.0000n {0*vdd} 545.1667n {1*vdd} 550.0000n {1*vdd} 550.1667n {0*vdd} 555.0000n {0*vdd}
+ 555.1667n {1*vdd} 560.0000n {1*vdd} 560.1667n {0*vdd} 565.0000n {0*vdd} 565.1667n {1*vdd} 570.0000n {1*vdd}
+ 570.1667n {0*vdd} 575.0000n {0*vdd} 575.1667n {1*vdd} 580.0000n {1*vdd} 580.1667n {0*vdd} 585.0000n {0*vdd}
+ 585.1667n {1*vdd} 590.0000n {1*vdd} 590.1667n {0*vdd} 595.0000n {0*vdd} 595.1667n {1*vdd} 600.0000n {1*vdd}
+ 600.1667n {0*vdd} 605.0000n {0*vdd} 605.1667n {1*vdd} 610.0000n {1*vdd} 610.1667n {0*vdd} 615.0000n {0*vdd}
+ 615.1667n {1*vdd} 620.0000n {1*vdd} 620.1667n {0*vdd} 625.0000n {0*vdd} 625.1667n {1*vdd} 630.0000n {1*vdd}
+ 630.1667n {0*vdd} 635.0000n {0*vdd} 635.1667n {1*vdd} 640.0000n {1*vdd} 640.1667n {0*vdd} 645.0000n {0*vdd}
+ 645.1667n {1*vdd} 650.0000n {1*vdd} 650.1667n {0*vdd} 655.0000n {0*vdd} 655.1667n {1*vdd} 660.0000n {1*vdd}
+ 660.1667n {0*vdd} 665.0000n {0*vdd} 665.1667n {1*vdd} 670.0000n {1*vdd} 670.1667n {0*vdd} 675.0000n {0*vdd}
+ 675.1667n {1*vdd} 680.0000n {1*vdd} 680.1667n {0*vdd} 685.0000n {0*vdd} 685.1667n {1*vdd} 690.0000n {1*vdd}
+ 690.1667n {0*vdd} 695.0000n {0*vdd} 695.1667n {1*vdd} 700.0000n {1*vdd} 700.1667n {0*vdd} 705.0000n {0*vdd}
+ 705.1667n {1*vdd} 710.0000n {1*vdd} 710.1667n {0*vdd} 715.0000n {0*vdd} 715.1667n {1*vdd} 720.0000n {1*vdd}
+ 720.1667n {0*vdd} 725.0000n {0*vdd} 725.1667n {1*vdd} 730.0000n {1*vdd} 730.1667n {0*vdd} 735.0000n {0*vdd}
+ 735.1667n {1*vdd} 740.0000n {1*vdd} 740.1667n {0*vdd} 745.0000n {0*vdd} 745.1667n {1*vdd} 750.0000n {1*vdd}
+ 750.1667n {0*vdd} 755.0000n {0*vdd} 755.1667n {1*vdd} 760.0000n {1*vdd} 760.1667n {0*vdd} 765.0000n {0*vdd}
+ 765.1667n {1*vdd} 770.0000n {1*vdd} 770.1667n {0*vdd} 775.0000n {0*vdd} 775.1667n {1*vdd} 780.0000n {1*vdd}
+ 780.1667n {0*vdd} 785.0000n {0*vdd} 785.1667n {1*vdd} 790.0000n {1*vdd} 790.1667n {0*vdd} 795.0000n {0*vdd}
+ 795.1667n {1*vdd} 800.0000n {1*vdd} 800.1667n {0*vdd} 805.0000n {0*vdd} 805.1667n {1*vdd} 810.0000n {1*vdd}
+ 810.1667n {0*vdd} 815.0000n {0*vdd} 815.1667n {1*vdd} 820.0000n {1*vdd} 820.1667n {0*vdd} 825.0000n {0*vdd}
+ 825.1667n {1*vdd} 830.0000n {1*vdd} 830.1667n {0*vdd} 835.0000n {0*vdd} 835.1667n {1*vdd} 840.0000n {1*vdd}
+ 840.1667n {0*vdd} 845.0000n {0*vdd} 845.1667n {1*vdd} 850.0000n {1*vdd} 850.1667n {0*vdd} 855.0000n {0*vdd}
+ 855.1667n {1*vdd} 860.0000n {1*vdd} 860.1667n {0*vdd} 865.0000n {0*vdd} 865.1667n {1*vdd} 870.0000n {1*vdd}
+ 870.1667n {0*vdd} 875.0000n {0*vdd} 875.1667n {1*vdd} 880.0000n {1*vdd} 880.1667n {0*vdd} 885.0000n {0*vdd}
+ 885.1667n {1*vdd} 890.0000n {1*vdd} 890.1667n {0*vdd} 895.0000n {0*vdd} 895.1667n {1*vdd} 900.0000n {1*vdd}
+ 900.1667n {0*vdd} 905.0000n {0*vdd} 905.1667n {1*vdd} 910.0000n {1*vdd} 910.1667n {0*vdd} 915.0000n {0*vdd}
+ 915.1667n {1*vdd} 920.0000n {1*vdd} 920.1667n {0*vdd} 925.0000n {0*vdd} 925.1667n {1*vdd} 930.0000n {1*vdd}
+ 930.1667n {0*vdd} 935.0000n {0*vdd} 935.1667n {1*vdd} 940.0000n {1*vdd} 940.1667n {0*vdd} 945.0000n {0*vdd}
+ 945.1667n {1*vdd} 950.0000n {1*vdd} 950.1667n {0*vdd} 955.0000n {0*vdd} 955.1667n {1*vdd} 960.0000n {1*vdd}
+ 960.1667n {0*vdd}
+ )

* Data rails, set while CLK is low
Va a 0 pwl(
+ 0.0000n {0*vdd} 10.5000n {0*vdd} 10.6667n {1*vdd} 20.5000n {1*vdd} 20.6667n {0*vdd} 30.5000n {0*vdd}
+ 30.6667n {1*vdd} 40.5000n {1*vdd} 40.6667n {0*vdd} 70.5000n {0*vdd} 70.6667n {1*vdd} 80.5000n {1*vdd}
+ 80.6667n {0*vdd} 90.5000n {0*vdd} 90.6667n {1*vdd} 100.5000n {1*vdd} 100.6667n {0*vdd} 130.5000n {0*vdd}
+ 130.6667n {1*vdd} 140.5000n {1*vdd} 140.6667n {0*vdd} 150.5000n {0*vdd} 150.6667n {1*vdd} 160.5000n {1*vdd}
+ 160.6667n {0*vdd} 190.5000n {0*vdd} 190.6667n {1*vdd} 200.5000n {1*vdd} 200.6667n {0*vdd} 210.5000n {0*vdd}
+ 210.6667n {1*vdd} 220.5000n {1*vdd} 220.6667n {0*vdd} 250.5000n {0*vdd} 250.6667n {1*vdd} 260.5000n {1*vdd}
+ 260.6667n {0*vdd} 270.5000n {0*vdd} 270.6667n {1*vdd} 280.5000n {1*vdd} 280.6667n {0*vdd} 310.5000n {0*vdd}
+ 310.6667n {1*vdd} 320.5000n {1*vdd} 320.6667n {0*vdd} 330.5000n {0*vdd} 330.6667n {1*vdd} 340.5000n {1*vdd}
+ 340.6667n {0*vdd} 370.5000n {0*vdd} 370.6667n {1*vdd} 380.5000n {1*vdd} 380.6667n {0*vdd} 390.5000n {0*vdd}
+ 390.6667n {1*vdd} 400.5000n {1*vdd} 400.6667n {0*vdd} 430.5000n {0*vdd} 430.6667n {1*vdd} 440.5000n {1*vdd}
+ 440.6667n {0*vdd} 450.5000n {0*vdd} 450.6667n {1*vdd} 460.5000n {1*vdd} 460.6667n {0*vdd} 490.5000n {0*vdd}
+ 490.6667n {1*vdd} 520.5000n {1*vdd} 520.6667n {0*vdd} 530.5000n {0*vdd} 530.6667n {1*vdd} 540.5000n {1*vdd}
+ 540.6667n {0*vdd} 550.5000n {0*vdd} 550.6667n {1*vdd} 580.5000n {1*vdd} 580.6667n {0*vdd} 590.5000n {0*vdd}
+ 590.6667n {1*vdd} 600.5000n {1*vdd} 600.6667n {0*vdd} 610.5000n {0*vdd} 610.6667n {1*vdd} 640.5000n {1*vdd}
+ 640.6667n {0*vdd} 650.5000n {0*vdd} 650.6667n {1*vdd} 660.5000n {1*vdd} 660.6667n {0*vdd} 670.5000n {0*vdd}
+ 670.6667n {1*vdd} 700.5000n {1*vdd} 700.6667n {0*vdd} 710.5000n {0*vdd} 710.6667n {1*vdd} 720.5000n {1*vdd}
+ 720.6667n {0*vdd} 730.5000n {0*vdd} 730.6667n {1*vdd} 760.5000n {1*vdd} 760.6667n {0*vdd} 770.5000n {0*vdd}
+ 770.6667n {1*vdd} 780.5000n {1*vdd} 780.6667n {0*vdd} 790.5000n {0*vdd} 790.6667n {1*vdd} 820.5000n {1*vdd}
+ 820.6667n {0*vdd} 830.5000n {0*vdd} 830.6667n {1*vdd} 840.5000n {1*vdd} 840.6667n {0*vdd} 850.5000n {0*vdd}
+ 850.6667n {1*vdd} 880.5000n {1*vdd} 880.6667n {0*vdd} 890.5000n {0*vdd} 890.6667n {1*vdd} 900.5000n {1*vdd}
+ 900.6667n {0*vdd} 910.5000n {0*vdd} 910.6667n {1*vdd} 940.5000n {1*vdd} 940.6667n {0*vdd} 950.5000n {0*vdd}
+ 950.6667n {1*vdd}
+ )
Vb b 0 pwl(
+ 0.0000n {0*vdd} 10.5000n {0*vdd} 10.6667n {1*vdd} 20.5000n {1*vdd} 20.6667n {0*vdd} 30.5000n {0*vdd}
+ 30.6667n {1*vdd} 40.5000n {1*vdd} 40.6667n {0*vdd} 70.5000n {0*vdd} 70.6667n {1*vdd} 80.5000n {1*vdd}
+ 80.6667n {0*vdd} 90.5000n {0*vdd} 90.6667n {1*vdd} 100.5000n {1*vdd} 100.6667n {0*vdd} 130.5000n {0*vdd}
+ 130.6667n {1*vdd} 140.5000n {1*vdd} 140.6667n {0*vdd} 150.5000n {0*vdd} 150.6667n {1*vdd} 160.5000n {1*vdd}
+ 160.6667n {0*vdd} 190.5000n {0*vdd} 190.6667n {1*vdd} 200.5000n {1*vdd} 200.6667n {0*vdd} 210.5000n {0*vdd}
+ 210.6667n {1*vdd} 220.5000n {1*vdd} 220.6667n {0*vdd} 250.5000n {0*vdd} 250.6667n {1*vdd} 280.5000n {1*vdd}
+ 280.6667n {0*vdd} 290.5000n {0*vdd} 290.6667n {1*vdd} 300.5000n {1*vdd} 300.6667n {0*vdd} 310.5000n {0*vdd}
+ 310.6667n {1*vdd} 340.5000n {1*vdd} 340.6667n {0*vdd} 350.5000n {0*vdd} 350.6667n {1*vdd} 360.5000n {1*vdd}
+ 360.6667n {0*vdd} 370.5000n {0*vdd} 370.6667n {1*vdd} 400.5000n {1*vdd} 400.6667n {0*vdd} 410.5000n {0*vdd}
+ 410.6667n {1*vdd} 420.5000n {1*vdd} 420.6667n {0*vdd} 430.5000n {0*vdd} 430.6667n {1*vdd} 460.5000n {1*vdd}
+ 460.6667n {0*vdd} 470.5000n {0*vdd} 470.6667n {1*vdd} 480.5000n {1*vdd} 480.6667n {0*vdd} 490.5000n {0*vdd}
+ 490.6667n {1*vdd} 500.5000n {1*vdd} 500.6667n {0*vdd} 510.5000n {0*vdd} 510.6667n {1*vdd} 520.5000n {1*vdd}
+ 520.6667n {0*vdd} 550.5000n {0*vdd} 550.6667n {1*vdd} 560.5000n {1*vdd} 560.6667n {0*vdd} 570.5000n {0*vdd}
+ 570.6667n {1*vdd} 580.5000n {1*vdd} 580.6667n {0*vdd} 610.5000n {0*vdd} 610.6667n {1*vdd} 620.5000n {1*vdd}
+ 620.6667n {0*vdd} 630.5000n {0*vdd} 630.6667n {1*vdd} 640.5000n {1*vdd} 640.6667n {0*vdd} 670.5000n {0*vdd}
+ 670.6667n {1*vdd} 680.5000n {1*vdd} 680.6667n {0*vdd} 690.5000n {0*vdd} 690.6667n {1*vdd} 700.5000n {1*vdd}
+ 700.6667n {0*vdd} 730.5000n {0*vdd} 730.6667n {1*vdd} 760.5000n {1*vdd} 760.6667n {0*vdd} 770.5000n {0*vdd}
+ 770.6667n {1*vdd} 780.5000n {1*vdd} 780.6667n {0*vdd} 790.5000n {0*vdd} 790.6667n {1*vdd} 820.5000n {1*vdd}
+ 820.6667n {0*vdd} 830.5000n {0*vdd} 830.6667n {1*vdd} 840.5000n {1*vdd} 840.6667n {0*vdd} 850.5000n {0*vdd}
+ 850.6667n {1*vdd} 880.5000n {1*vdd} 880.6667n {0*vdd} 890.5000n {0*vdd} 890.6667n {1*vdd} 900.5000n {1*vdd}
+ 900.6667n {0*vdd} 910.5000n {0*vdd} 910.6667n {1*vdd} 940.5000n {1*vdd} 940.6667n {0*vdd} 950.5000n {0*vdd}
+ 950.6667n {1*vdd}
+ )
Vc c 0 pwl(
+ 0.0000n {0*vdd} 10.5000n {0*vdd} 10.6667n {1*vdd} 20.5000n {1*vdd} 20.6667n {0*vdd} 30.5000n {0*vdd}
+ 30.6667n {1*vdd} 40.5000n {1*vdd} 40.6667n {0*vdd} 70.5000n {0*vdd} 70.6667n {1*vdd} 80.5000n {1*vdd}
+ 80.6667n {0*vdd} 90.5000n {0*vdd} 90.6667n {1*vdd} 100.5000n {1*vdd} 100.6667n {0*vdd} 130.5000n {0*vdd}
+ 130.6667n {1*vdd} 160.5000n {1*vdd} 160.6667n {0*vdd} 170.5000n {0*vdd} 170.6667n {1*vdd} 180.5000n {1*vdd}
+ 180.6667n {0*vdd} 190.5000n {0*vdd} 190.6667n {1*vdd} 220.5000n {1*vdd} 220.6667n {0*vdd} 230.5000n {0*vdd}
+ 230.6667n {1*vdd} 240.5000n {1*vdd} 240.6667n {0*vdd} 250.5000n {0*vdd} 250.6667n {1*vdd} 260.5000n {1*vdd}
+ 260.6667n {0*vdd} 270.5000n {0*vdd} 270.6667n {1*vdd} 280.5000n {1*vdd} 280.6667n {0*vdd} 310.5000n {0*vdd}
+ 310.6667n {1*vdd} 320.5000n {1*vdd} 320.6667n {0*vdd} 330.5000n {0*vdd} 330.6667n {1*vdd} 340.5000n {1*vdd}
+ 340.6667n {0*vdd} 370.5000n {0*vdd} 370.6667n {1*vdd} 400.5000n {1*vdd} 400.6667n {0*vdd} 410.5000n {0*vdd}
+ 410.6667n {1*vdd} 420.5000n {1*vdd} 420.6667n {0*vdd} 430.5000n {0*vdd} 430.6667n {1*vdd} 460.5000n {1*vdd}
+ 460.6667n {0*vdd} 470.5000n {0*vdd} 470.6667n {1*vdd} 480.5000n {1*vdd} 480.6667n {0*vdd} 490.5000n {0*vdd}
+ 490.6667n {1*vdd} 500.5000n {1*vdd} 500.6667n {0*vdd} 510.5000n {0*vdd} 510.6667n {1*vdd} 520.5000n {1*vdd}
+ 520.6667n {0*vdd} 550.5000n {0*vdd} 550.6667n {1*vdd} 560.5000n {1*vdd} 560.6667n {0*vdd} 570.5000n {0*vdd}
+ 570.6667n {1*vdd} 580.5000n {1*vdd} 580.6667n {0*vdd} 610.5000n {0*vdd} 610.6667n {1*vdd} 640.5000n {1*vdd}
+ 640.6667n {0*vdd} 650.5000n {0*vdd} 650.6667n {1*vdd} 660.5000n {1*vdd} 660.6667n {0*vdd} 670.5000n {0*vdd}
+ 670.6667n {1*vdd} 700.5000n {1*vdd} 700.6667n {0*vdd} 710.5000n {0*vdd} 710.6667n {1*vdd} 720.5000n {1*vdd}
+ 720.6667n {0*vdd} 730.5000n {0*vdd} 730.6667n {1*vdd} 740.5000n {1*vdd} 740.6667n {0*vdd} 750.5000n {0*vdd}
+ 750.6667n {1*vdd} 760.5000n {1*vdd} 760.6667n {0*vdd} 790.5000n {0*vdd} 790.6667n {1*vdd} 800.5000n {1*vdd}
+ 800.6667n {0*vdd} 810.5000n {0*vdd} 810.6667n {1*vdd} 820.5000n {1*vdd} 820.6667n {0*vdd} 850.5000n {0*vdd}
+ 850.6667n {1*vdd} 880.5000n {1*vdd} 880.6667n {0*vdd} 890.5000n {0*vdd} 890.6667n {1*vdd} 900.5000n {1*vdd}
+ 900.6667n {0*vdd} 910.5000n {0*vdd} 910.6667n {1*vdd} 940.5000n {1*vdd} 940.6667n {0*vdd} 950.5000n {0*vdd}
+ 950.6667n {1*vdd}
+ )
Vd d 0 pwl(
+ 0.0000n {0*vdd} 10.5000n {0*vdd} 10.6667n {1*vdd} 20.5000n {1*vdd} 20.6667n {0*vdd} 30.5000n {0*vdd}
+ 30.6667n {1*vdd} 40.5000n {1*vdd} 40.6667n {0*vdd} 70.5000n {0*vdd} 70.6667n {1*vdd} 100.5000n {1*vdd}
+ 100.6667n {0*vdd} 110.5000n {0*vdd} 110.6667n {1*vdd} 120.5000n {1*vdd} 120.6667n {0*vdd} 130.5000n {0*vdd}
+ 130.6667n {1*vdd} 140.5000n {1*vdd} 140.6667n {0*vdd} 150.5000n {0*vdd} 150.6667n {1*vdd} 160.5000n {1*vdd}
+ 160.6667n {0*vdd} 190.5000n {0*vdd} 190.6667n {1*vdd} 220.5000n {1*vdd} 220.6667n {0*vdd} 230.5000n {0*vdd}
+ 230.6667n {1*vdd} 240.5000n {1*vdd} 240.6667n {0*vdd} 250.5000n {0*vdd} 250.6667n {1*vdd} 260.5000n {1*vdd}
+ 260.6667n {0*vdd} 270.5000n {0*vdd} 270.6667n {1*vdd} 280.5000n {1*vdd} 280.6667n {0*vdd} 310.5000n {0*vdd}
+ 310.6667n {1*vdd} 340.5000n {1*vdd} 340.6667n {0*vdd} 350.5000n {0*vdd} 350.6667n {1*vdd} 360.5000n {1*vdd}
+ 360.6667n {0*vdd} 370.5000n {0*vdd} 370.6667n {1*vdd} 380.5000n {1*vdd} 380.6667n {0*vdd} 390.5000n {0*vdd}
+ 390.6667n {1*vdd} 400.5000n {1*vdd} 400.6667n {0*vdd} 430.5000n {0*vdd} 430.6667n {1*vdd} 460.5000n {1*vdd}
+ 460.6667n {0*vdd} 470.5000n {0*vdd} 470.6667n {1*vdd} 480.5000n {1*vdd} 480.6667n {0*vdd} 490.5000n {0*vdd}
+ 490.6667n {1*vdd} 500.5000n {1*vdd} 500.6667n {0*vdd} 510.5000n {0*vdd} 510.6667n {1*vdd} 520.5000n {1*vdd}
+ 520.6667n {0*vdd} 550.5000n {0*vdd} 550.6667n {1*vdd} 580.5000n {1*vdd} 580.6667n {0*vdd} 590.5000n {0*vdd}
+ 590.6667n {1*vdd} 600.5000n {1*vdd} 600.6667n {0*vdd} 610.5000n {0*vdd} 610.6667n {1*vdd} 620.5000n {1*vdd}
+ 620.6667n {0*vdd} 630.5000n {0*vdd} 630.6667n {1*vdd} 640.5000n {1*vdd} 640.6667n {0*vdd} 670.5000n {0*vdd}
+ 670.6667n {1*vdd} 700.5000n {1*vdd} 700.6667n {0*vdd} 710.5000n {0*vdd} 710.6667n {1*vdd} 720.5000n {1*vdd}
+ 720.6667n {0*vdd} 730.5000n {0*vdd} 730.6667n {1*vdd} 740.5000n {1*vdd} 740.6667n {0*vdd} 750.5000n {0*vdd}
+ 750.6667n {1*vdd} 760.5000n {1*vdd} 760.6667n {0*vdd} 790.5000n {0*vdd} 790.6667n {1*vdd} 820.5000n {1*vdd}
+ 820.6667n {0*vdd} 830.5000n {0*vdd} 830.6667n {1*vdd} 840.5000n {1*vdd} 840.6667n {0*vdd} 850.5000n {0*vdd}
+ 850.6667n {1*vdd} 860.5000n {1*vdd} 860.6667n {0*vdd} 870.5000n {0*vdd} 870.6667n {1*vdd} 880.5000n {1*vdd}
+ 880.6667n {0*vdd} 910.5000n {0*vdd} 910.6667n {1*vdd} 940.5000n {1*vdd} 940.6667n {0*vdd} 950.5000n {0*vdd}
+ 950.6667n {1*vdd}
+ )

* Cell and fan-out 4 on each rail
Xdut a b c d clk out outb vdut vgnd vdut vgnd judcel_edcvsl2_and4_1
Xload_out0 out vgnd vgnd vpwr vpwr load_out0 judcel_inv_1
Xload_out1 out vgnd vgnd vpwr vpwr load_out1 judcel_inv_1
Xload_out2 out vgnd vgnd vpwr vpwr load_out2 judcel_inv_1
Xload_out3 out vgnd vgnd vpwr vpwr load_out3 judcel_inv_1
Cwire_out out 0 4f
Xload_outb0 outb vgnd vgnd vpwr vpwr load_outb0 judcel_inv_1
Xload_outb1 outb vgnd vgnd vpwr vpwr load_outb1 judcel_inv_1
Xload_outb2 outb vgnd vgnd vpwr vpwr load_outb2 judcel_inv_1
Xload_outb3 outb vgnd vgnd vpwr vpwr load_outb3 judcel_inv_1
Cwire_outb outb 0 4f

.tran 5p 961n

* CLK rise to the falling rail, CLK fall to its rise
.meas tran fall_0_0 trig v(clk) val={vdd/2} td=24.9n rise=1 targ v(out) val={vdd/2} td=24.9n fall=1
.meas tran rise_0_0 trig v(clk) val={vdd/2} td=29.9n fall=1 targ v(out) val={vdd/2} td=29.9n rise=1
.meas tran fall_0_1 trig v(clk) val={vdd/2} td=54.9n rise=1 targ v(out) val={vdd/2} td=54.9n fall=1
.meas tran rise_0_1 trig v(clk) val={vdd/2} td=59.9n fall=1 targ v(out) val={vdd/2} td=59.9n rise=1
.meas tran fall_1_0 trig v(clk) val={vdd/2} td=84.9n rise=1 targ v(out) val={vdd/2} td=84.9n fall=1
.meas tran rise_1_0 trig v(clk) val={vdd/2} td=89.9n fall=1 targ v(out) val={vdd/2} td=89.9n rise=1
.meas tran fall_1_1 trig v(clk) val={vdd/2} td=114.9n rise=1 targ v(out) val={vdd/2} td=114.9n fall=1
.meas tran rise_1_1 trig v(clk) val={vdd/2} td=119.9n fall=1 targ v(out) val={vdd/2} td=119.9n rise=1
.meas tran fall_2_0 trig v(clk) val={vdd/2} td=144.9n rise=1 targ v(out) val={vdd/2} td=144.9n fall=1
.meas tran rise_2_0 trig v(clk) val={vdd/2} td=149.9n fall=1 targ v(out) val={vdd/2} td=149.9n rise=1
.meas tran fall_2_1 trig v(clk) val={vdd/2} td=174.9n rise=1 targ v(out) val={vdd/2} td=174.9n fall=1
.meas tran rise_2_1 trig v(clk) val={vdd/2} td=179.9n fall=1 targ v(out) val={vdd/2} td=179.9n rise=1
.meas tran fall_3_0 trig v(clk) val={vdd/2} td=204.9n rise=1 targ v(out) val={vdd/2} td=204.9n fall=1
.meas tran rise_3_0 trig v(clk) val={vdd/2} td=209.9n fall=1 targ v(out) val={vdd/2} td=209.9n rise=1
.meas tran fall_3_1 trig v(clk) val={vdd/2} td=234.9n rise=1 targ v(out) val={vdd/2} td=234.9n fall=1
.meas tran rise_3_1 trig v(clk) val={vdd/2} td=239.9n fall=1 targ v(out) val={vdd/2} td=239.9n rise=1
.meas tran fall_4_0 trig v(clk) val={vdd/2} td=264.9n rise=1 targ v(out) val={vdd/2} td=264.9n fall=1
.meas tran rise_4_0 trig v(clk) val={vdd/2} td=269.9n fall=1 targ v(out) val={vdd/2} td=269.9n rise=1
.meas tran fall_4_1 trig v(clk) val={vdd/2} td=294.9n rise=1 targ v(out) val={vdd/2} td=294.9n fall=1
.meas tran rise_4_1 trig v(clk) val={vdd/2} td=299.9n fall=1 targ v(out) val={vdd/2} td=299.9n rise=1
.meas tran fall_5_0 trig v(clk) val={vdd/2} td=324.9n rise=1 targ v(out) val={vdd/2} td=324.9n fall=1
.meas tran rise_5_0 trig v(clk) val={vdd/2} td=329.9n fall=1 targ v(out) val={vdd/2} td=329.9n rise=1
.meas tran fall_5_1 trig v(clk) val={vdd/2} td=354.9n rise=1 targ v(out) val={vdd/2} td=354.9n fall=1
.meas tran rise_5_1 trig v(clk) val={vdd/2} td=359.9n fall=1 targ v(out) val={vdd/2} td=359.9n rise=1
.meas tran fall_6_0 trig v(clk) val={vdd/2} td=384.9n rise=1 targ v(out) val={vdd/2} td=384.9n fall=1
.meas tran rise_6_0 trig v(clk) val={vdd/2} td=389.9n fall=1 targ v(out) val={vdd/2} td=389.9n rise=1
.meas tran fall_6_1 trig v(clk) val={vdd/2} td=414.9n rise=1 targ v(out) val={vdd/2} td=414.9n fall=1
.meas tran rise_6_1 trig v(clk) val={vdd/2} td=419.9n fall=1 targ v(out) val={vdd/2} td=419.9n rise=1
.meas tran fall_7_0 trig v(clk) val={vdd/2} td=444.9n rise=1 targ v(out) val={vdd/2} td=444.9n fall=1
.meas tran rise_7_0 trig v(clk) val={vdd/2} td=449.9n fall=1 targ v(out) val={vdd/2} td=449.9n rise=1
.meas tran fall_7_1 trig v(clk) val={vdd/2} td=474.9n rise=1 targ v(out) val={vdd/2} td=474.9n fall=1
.meas tran rise_7_1 trig v(clk) val={vdd/2} td=479.9n fall=1 targ v(out) val={vdd/2} td=479.9n rise=1
.meas tran fall_8_0 trig v(clk) val={vdd/2} td=504.9n rise=1 targ v(out) val={vdd/2} td=504.9n fall=1
.meas tran rise_8_0 trig v(clk) val={vdd/2} td=509.9n fall=1 targ v(out) val={vdd/2} td=509.9n rise=1
.meas tran fall_8_1 trig v(clk) val={vdd/2} td=534.9n rise=1 targ v(out) val={vdd/2} td=534.9n fall=1
.meas tran rise_8_1 trig v(clk) val={vdd/2} td=539.9n fall=1 targ v(out) val={vdd/2} td=539.9n rise=1
.meas tran fall_9_0 trig v(clk) val={vdd/2} td=564.9n rise=1 targ v(out) val={vdd/2} td=564.9n fall=1
.meas tran rise_9_0 trig v(clk) val={vdd/2} td=569.9n fall=1 targ v(out) val={vdd/2} td=569.9n rise=1
.meas tran fall_9_1 trig v(clk) val={vdd/2} td=594.9n rise=1 targ v(out) val={vdd/2} td=594.9n fall=1
.meas tran rise_9_1 trig v(clk) val={vdd/2} td=599.9n fall=1 targ v(out) val={vdd/2} td=599.9n rise=1
.meas tran fall_10_0 trig v(clk) val={vdd/2} td=624.9n rise=1 targ v(out) val={vdd/2} td=624.9n fall=1
.meas tran rise_10_0 trig v(clk) val={vdd/2} td=629.9n fall=1 targ v(out) val={vdd/2} td=629.9n rise=1
.meas tran fall_10_1 trig v(clk) val={vdd/2} td=654.9n rise=1 targ v(out) val={vdd/2} td=654.9n fall=1
.meas tran rise_10_1 trig v(clk) val={vdd/2} td=659.9n fall=1 targ v(out) val={vdd/2} td=659.9n rise=1
.meas tran fall_11_0 trig v(clk) val={vdd/2} td=684.9n rise=1 targ v(out) val={vdd/2} td=684.9n fall=1
.meas tran rise_11_0 trig v(clk) val={vdd/2} td=689.9n fall=1 targ v(out) val={vdd/2} td=689.9n rise=1
.meas tran fall_11_1 trig v(clk) val={vdd/2} td=714.9n rise=1 targ v(out) val={vdd/2} td=714.9n fall=1
.meas tran rise_11_1 trig v(clk) val={vdd/2} td=719.9n fall=1 targ v(out) val={vdd/2} td=719.9n rise=1
.meas tran fall_12_0 trig v(clk) val={vdd/2} td=744.9n rise=1 targ v(out) val={vdd/2} td=744.9n fall=1
.meas tran rise_12_0 trig v(clk) val={vdd/2} td=749.9n fall=1 targ v(out) val={vdd/2} td=749.9n rise=1
.meas tran fall_12_1 trig v(clk) val={vdd/2} td=774.9n rise=1 targ v(out) val={vdd/2} td=774.9n fall=1
.meas tran rise_12_1 trig v(clk) val={vdd/2} td=779.9n fall=1 targ v(out) val={vdd/2} td=779.9n rise=1
.meas tran fall_13_0 trig v(clk) val={vdd/2} td=804.9n rise=1 targ v(out) val={vdd/2} td=804.9n fall=1
.meas tran rise_13_0 trig v(clk) val={vdd/2} td=809.9n fall=1 targ v(out) val={vdd/2} td=809.9n rise=1
.meas tran fall_13_1 trig v(clk) val={vdd/2} td=834.9n rise=1 targ v(out) val={vdd/2} td=834.9n fall=1
.meas tran rise_13_1 trig v(clk) val={vdd/2} td=839.9n fall=1 targ v(out) val={vdd/2} td=839.9n rise=1
.meas tran fall_14_0 trig v(clk) val={vdd/2} td=864.9n rise=1 targ v(out) val={vdd/2} td=864.9n fall=1
.meas tran rise_14_0 trig v(clk) val={vdd/2} td=869.9n fall=1 targ v(out) val={vdd/2} td=869.9n rise=1
.meas tran fall_14_1 trig v(clk) val={vdd/2} td=894.9n rise=1 targ v(out) val={vdd/2} td=894.9n fall=1
.meas tran rise_14_1 trig v(clk) val={vdd/2} td=899.9n fall=1 targ v(out) val={vdd/2} td=899.9n rise=1
.meas tran fall_15_0 trig v(clk) val={vdd/2} td=924.9n rise=1 targ v(outb) val={vdd/2} td=924.9n fall=1
.meas tran rise_15_0 trig v(clk) val={vdd/2} td=929.9n fall=1 targ v(outb) val={vdd/2} td=929.9n rise=1
.meas tran fall_15_1 trig v(clk) val={vdd/2} td=954.9n rise=1 targ v(outb) val={vdd/2} td=954.9n fall=1
.meas tran rise_15_1 trig v(clk) val={vdd/2} td=959.9n fall=1 targ v(outb) val={vdd/2} td=959.9n rise=1

* The cell's supply energy per cycle over the whole sequence, loads' charge included, in fJ
.meas tran charge_dut integ i(Vdut) from=0 to=960n
.meas tran energy_fj param='-charge_dut*vdd/96*1e15'

.end
