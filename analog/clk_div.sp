* ==============================================================================
* clk_div.sp  Divide-by-2 and divide-by-4 of the 0 degree clock
* ==============================================================================
.subckt clk_div CK EN RSTB CK2 CK2B CK4 CK4B VDD VSS

* clock complement
XCKNN        CKN         CK          VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XCKNP        CKN         CK          VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1

* enable, sampled on the CK fall
* Both stages hold on this one sampled enable, so an EN edge near a CK rise
* cannot leave CK4 toggling on a CK2 rise.
XENM_TGN     ENM_IN      CK          EN          VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XENM_TGP     ENM_IN      CKN         EN          VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XENM_INVN    ENM_OUT     ENM_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XENM_INVP    ENM_OUT     ENM_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XENM_FBN     ENM_FB      ENM_OUT     VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XENM_FBP     ENM_FB      ENM_OUT     VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XENM_HOLDN   ENM_IN      CKN         ENM_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XENM_HOLDP   ENM_IN      CK          ENM_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XENS_TGN     ENS_IN      CKN         ENM_OUT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XENS_TGP     ENS_IN      CK          ENM_OUT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XENS_INVN    ENS         ENS_IN      VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XENS_INVP    ENS         ENS_IN      VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XENS_FBN     ENSB        ENS         VSS         VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XENS_FBP     ENSB        ENS         VDD         VDD  sg13_lv_pmos w=0.45u l=0.13u ng=1
XENS_HOLDN   ENS_IN      CK          ENSB        VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XENS_HOLDP   ENS_IN      CKN         ENSB        VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Divide by 2
* ------------------------------------------------------------------------------

* toggle, or hold while disabled
XD2MUXAN     D2_NEXT     ENS         CK2_PRE     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2MUXAP     D2_NEXT     ENSB        CK2_PRE     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2MUXBN     D2_NEXT     ENSB        CK2B_PRE    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2MUXBP     D2_NEXT     ENS         CK2B_PRE    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1

* master, cleared by RSTB
XD2M_TGN     D2M_IN      CKN         D2_NEXT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2M_TGP     D2M_IN      CK          D2_NEXT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2M_NANDNA  D2M_OUT     D2M_IN      D2M_NAND_S  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1
XD2M_NANDNB  D2M_NAND_S  RSTB        VSS         VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1
XD2M_NANDPA  D2M_OUT     D2M_IN      VDD         VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1
XD2M_NANDPB  D2M_OUT     RSTB        VDD         VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1
XD2M_FBN     D2M_FB      D2M_OUT     VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XD2M_FBP     D2M_FB      D2M_OUT     VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1
XD2M_HOLDN   D2M_IN      CK          D2M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2M_HOLDP   D2M_IN      CKN         D2M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* differential slave
* Both rails are passed, so each output sits two inverters behind the pass
* gates and the true and complement clocks stay within 35 ps at tt. The
* master NAND output is high whenever RSTB is low, so the clear pull-up never
* fights a pass gate.
XD2S_TGBN    D2S_QB      CK          D2M_OUT     VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1
XD2S_TGBP    D2S_QB      CKN         D2M_OUT     VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1
XD2S_TGQN    D2S_Q       CK          D2M_FB      VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1
XD2S_TGQP    D2S_Q       CKN         D2M_FB      VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1
XD2S_KEEPBN  D2S_QB      D2S_Q       VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2S_KEEPBP  D2S_QB      D2S_Q       VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2S_KEEPQN  D2S_Q       D2S_QB      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD2S_KEEPQP  D2S_Q       D2S_QB      VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD2S_CLR     D2S_QB      RSTB        VDD         VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1

* drivers
XCK2PREN     CK2_PRE     D2S_Q       VSS         VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XCK2PREP     CK2_PRE     D2S_Q       VDD         VDD  sg13_lv_pmos w=2.2u l=0.13u ng=1
XCK2BPREN    CK2B_PRE    D2S_QB      VSS         VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XCK2BPREP    CK2B_PRE    D2S_QB      VDD         VDD  sg13_lv_pmos w=2.2u l=0.13u ng=1
XCK2DRVN     CK2         CK2_PRE     VSS         VSS  sg13_lv_nmos w=4u l=0.13u ng=4           $ six demux4 and 300 um of wire
XCK2DRVP     CK2         CK2_PRE     VDD         VDD  sg13_lv_pmos w=6u l=0.13u ng=4
XCK2BDRVN    CK2B        CK2B_PRE    VSS         VSS  sg13_lv_nmos w=4u l=0.13u ng=4
XCK2BDRVP    CK2B        CK2B_PRE    VDD         VDD  sg13_lv_pmos w=6u l=0.13u ng=4

* ------------------------------------------------------------------------------
* Divide by 4
* ------------------------------------------------------------------------------

* toggle as CK2 falls, or hold while disabled
XD4TOGAN     D4_TOGGLE   CK2B_PRE    CK4_PRE     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4TOGAP     D4_TOGGLE   CK2_PRE     CK4_PRE     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4TOGBN     D4_TOGGLE   CK2_PRE     CK4B_PRE    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4TOGBP     D4_TOGGLE   CK2B_PRE    CK4B_PRE    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4MUXAN     D4_NEXT     ENS         D4_TOGGLE   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4MUXAP     D4_NEXT     ENSB        D4_TOGGLE   VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4MUXBN     D4_NEXT     ENSB        CK4B_PRE    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4MUXBP     D4_NEXT     ENS         CK4B_PRE    VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1

* master, cleared by RSTB
XD4M_TGN     D4M_IN      CKN         D4_NEXT     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4M_TGP     D4M_IN      CK          D4_NEXT     VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4M_NANDNA  D4M_OUT     D4M_IN      D4M_NAND_S  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1
XD4M_NANDNB  D4M_NAND_S  RSTB        VSS         VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1
XD4M_NANDPA  D4M_OUT     D4M_IN      VDD         VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1
XD4M_NANDPB  D4M_OUT     RSTB        VDD         VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1
XD4M_FBN     D4M_FB      D4M_OUT     VSS         VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1
XD4M_FBP     D4M_FB      D4M_OUT     VDD         VDD  sg13_lv_pmos w=0.9u l=0.13u ng=1
XD4M_HOLDN   D4M_IN      CK          D4M_FB      VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4M_HOLDP   D4M_IN      CKN         D4M_FB      VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1

* differential slave
XD4S_TGBN    D4S_QB      CK          D4M_OUT     VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1
XD4S_TGBP    D4S_QB      CKN         D4M_OUT     VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1
XD4S_TGQN    D4S_Q       CK          D4M_FB      VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1
XD4S_TGQP    D4S_Q       CKN         D4M_FB      VDD  sg13_lv_pmos w=1.2u l=0.13u ng=1
XD4S_KEEPBN  D4S_QB      D4S_Q       VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4S_KEEPBP  D4S_QB      D4S_Q       VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD4S_KEEPQN  D4S_Q       D4S_QB      VSS         VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XD4S_KEEPQP  D4S_Q       D4S_QB      VDD         VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1
XD4S_CLR     D4S_QB      RSTB        VDD         VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1

* drivers
XCK4PREN     CK4_PRE     D4S_Q       VSS         VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XCK4PREP     CK4_PRE     D4S_Q       VDD         VDD  sg13_lv_pmos w=2.2u l=0.13u ng=1
XCK4BPREN    CK4B_PRE    D4S_QB      VSS         VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XCK4BPREP    CK4B_PRE    D4S_QB      VDD         VDD  sg13_lv_pmos w=2.2u l=0.13u ng=1
XCK4DRVN     CK4         CK4_PRE     VSS         VSS  sg13_lv_nmos w=5u l=0.13u ng=5           $ six demux4, the logic and wire
XCK4DRVP     CK4         CK4_PRE     VDD         VDD  sg13_lv_pmos w=7.5u l=0.13u ng=5
XCK4BDRVN    CK4B        CK4B_PRE    VSS         VSS  sg13_lv_nmos w=5u l=0.13u ng=5
XCK4BDRVP    CK4B        CK4B_PRE    VDD         VDD  sg13_lv_pmos w=7.5u l=0.13u ng=5

.ends clk_div
