* {{ generator }}
.subckt switch_driver AVDD AVSS SEL SWP SWN
XINN SELB SEL AVSS AVSS {{ logic.nmos }} W={{ logic.driver_inverter.n }} L={{ logic.l_um }} mult=1
XINP SELB SEL AVDD AVDD {{ logic.pmos }} W={{ logic.driver_inverter.p }} L={{ logic.l_um }} mult=1
XDELN SELD SELB AVSS AVSS {{ logic.nmos }} W={{ logic.driver_inverter.n }} L={{ logic.l_um }} mult=1
XDELP SELD SELB AVDD AVDD {{ logic.pmos }} W={{ logic.driver_inverter.p }} L={{ logic.l_um }} mult=1
XPNA SWP SELD AVSS AVSS {{ logic.nmos }} W={{ logic.driver_nor2.n }} L={{ logic.l_um }} mult=1
XPNB SWP SWN AVSS AVSS {{ logic.nmos }} W={{ logic.driver_nor2.n }} L={{ logic.l_um }} mult=1
XPPA SWP_P SELD AVDD AVDD {{ logic.pmos }} W={{ logic.driver_nor2.p }} L={{ logic.l_um }} mult=1
XPPB SWP SWN SWP_P AVDD {{ logic.pmos }} W={{ logic.driver_nor2.p }} L={{ logic.l_um }} mult=1
XNNA SWN SELB AVSS AVSS {{ logic.nmos }} W={{ logic.driver_nor2.n }} L={{ logic.l_um }} mult=1
XNNB SWN SWP AVSS AVSS {{ logic.nmos }} W={{ logic.driver_nor2.n }} L={{ logic.l_um }} mult=1
XNPA SWN_P SELB AVDD AVDD {{ logic.pmos }} W={{ logic.driver_nor2.p }} L={{ logic.l_um }} mult=1
XNPB SWN SWP SWN_P AVDD {{ logic.pmos }} W={{ logic.driver_nor2.p }} L={{ logic.l_um }} mult=1
.ends switch_driver
