.subckt vref_halver VR VH VSS
* upper half
XMU1 nu1 VH VR VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU2 nu2 VH nu1 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU3 nu3 VH nu2 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU4 nu4 VH nu3 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU5 nu5 VH nu4 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU6 nu6 VH nu5 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU7 nu7 VH nu6 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU8 nu8 VH nu7 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU9 nu9 VH nu8 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU10 nu10 VH nu9 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU11 nu11 VH nu10 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU12 nu12 VH nu11 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU13 nu13 VH nu12 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU14 nu14 VH nu13 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU15 nu15 VH nu14 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU16 nu16 VH nu15 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU17 nu17 VH nu16 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU18 nu18 VH nu17 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU19 nu19 VH nu18 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
XMU20 VH VH nu19 VR sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; one of 20 series segments, 1/400 keeps ff_hot current under 1 % of MP6
* lower half
XML1 nl1 VSS VH VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU1, same current gives VH = VR/2
XML2 nl2 VSS nl1 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU2, same current gives VH = VR/2
XML3 nl3 VSS nl2 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU3, same current gives VH = VR/2
XML4 nl4 VSS nl3 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU4, same current gives VH = VR/2
XML5 nl5 VSS nl4 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU5, same current gives VH = VR/2
XML6 nl6 VSS nl5 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU6, same current gives VH = VR/2
XML7 nl7 VSS nl6 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU7, same current gives VH = VR/2
XML8 nl8 VSS nl7 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU8, same current gives VH = VR/2
XML9 nl9 VSS nl8 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU9, same current gives VH = VR/2
XML10 nl10 VSS nl9 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU10, same current gives VH = VR/2
XML11 nl11 VSS nl10 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU11, same current gives VH = VR/2
XML12 nl12 VSS nl11 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU12, same current gives VH = VR/2
XML13 nl13 VSS nl12 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU13, same current gives VH = VR/2
XML14 nl14 VSS nl13 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU14, same current gives VH = VR/2
XML15 nl15 VSS nl14 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU15, same current gives VH = VR/2
XML16 nl16 VSS nl15 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU16, same current gives VH = VR/2
XML17 nl17 VSS nl16 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU17, same current gives VH = VR/2
XML18 nl18 VSS nl17 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU18, same current gives VH = VR/2
XML19 nl19 VSS nl18 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU19, same current gives VH = VR/2
XML20 VSS VSS nl19 VH sky130_fd_pr__pfet_01v8_lvt W=1 L=20 nf=1 ; matches XMU20, same current gives VH = VR/2
.ends
