* drsdfp_1: dual-rail scan register pair, two static master-slave flip-flops.
* Flip-flop a captures D, or !SI_N when SE is high; flip-flop b captures D_N, or !SI. Q is the inverted
* state of b and Q_N the inverted state of a, so a flush capture (D = D_N = 1) gives Q = Q_N = 0, and a
* scanned flush (SI = SI_N = 0) gives Q = Q_N = 0 too. Each scan rail is inverted in the other flip-flop,
* so an evaluated SI gives Q = SI, and Q and Q_N chain straight into the next pair's SI and SI_N.
* Each flip-flop has its own clock buffers, scan enable inverter and scan inverter, so the halves are alike.
* The order of devices in a series stack follows the layout's diffusion, as netgen compares stacks in order.
.subckt drsdfp_1 CLK D D_N SE SI SI_N VGND VNB VPB VPWR Q Q_N
* flip-flop a: captures D, or !SI_N when SE is high; Q_N is its inverted state
* scan enable inverter, scan inverter and clock buffers of this flip-flop
XNSE_a seb_a SE VGND VNB sky130_fd_pr__nfet_01v8 w={wn_se} l=0.15
XPSE_a seb_a SE VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_se} l=0.15
XNSI_a sib_a SI_N VGND VNB sky130_fd_pr__nfet_01v8 w={wn_si} l=0.15
XPSI_a sib_a SI_N VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_si} l=0.15
XNCB_a ckb_a CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15
XPCB_a ckb_a CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15
XNCK_a ck_a ckb_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15
XPCK_a ck_a ckb_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15
* inverting scan mux: mx = !D when SE is low, SI_N when SE is high
XPM1_a pu1_a SE VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM2_a mx_a D pu1_a VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM4_a mx_a seb_a pu2_a VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM3_a pu2_a sib_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XNM1_a pd1_a seb_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM2_a mx_a D pd1_a VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM4_a mx_a SE pd2_a VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM3_a pd2_a sib_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
* master: pass gate open while CLK is low, inverter, clocked feedback while CLK is high
XNPM_a m1_a ckb_a mx_a VNB sky130_fd_pr__nfet_01v8 w={wn_pass} l=0.15
XPPM_a m1_a ck_a mx_a VPB sky130_fd_pr__pfet_01v8 w={wp_pass} l=0.15
XNIM_a m2_a m1_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_inv} l=0.15
XPIM_a m2_a m1_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_inv} l=0.15
XPFM1_a mfp_a m2_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XPFM2_a m1_a ckb_a mfp_a VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XNFM2_a m1_a ck_a mfn_a VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
XNFM1_a mfn_a m2_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
* slave: pass gate open while CLK is high, inverter, clocked feedback while CLK is low
XNPS_a s1_a ck_a m2_a VNB sky130_fd_pr__nfet_01v8 w={wn_pass} l=0.15
XPPS_a s1_a ckb_a m2_a VPB sky130_fd_pr__pfet_01v8 w={wp_pass} l=0.15
XNIS_a s2_a s1_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_inv} l=0.15
XPIS_a s2_a s1_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_inv} l=0.15
XPFS1_a sfp_a s2_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XPFS2_a s1_a ck_a sfp_a VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XNFS2_a s1_a ckb_a sfn_a VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
XNFS1_a sfn_a s2_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
* output inverter: s1 holds the captured value
XNO_a Q_N s1_a VGND VNB sky130_fd_pr__nfet_01v8 w={wn_out} l=0.15
XPO_a Q_N s1_a VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15
* flip-flop b: captures D_N, or !SI when SE is high; Q is its inverted state
* scan enable inverter, scan inverter and clock buffers of this flip-flop
XNSE_b seb_b SE VGND VNB sky130_fd_pr__nfet_01v8 w={wn_se} l=0.15
XPSE_b seb_b SE VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_se} l=0.15
XNSI_b sib_b SI VGND VNB sky130_fd_pr__nfet_01v8 w={wn_si} l=0.15
XPSI_b sib_b SI VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_si} l=0.15
XNCB_b ckb_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15
XPCB_b ckb_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15
XNCK_b ck_b ckb_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_ck} l=0.15
XPCK_b ck_b ckb_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_ck} l=0.15
* inverting scan mux: mx = !D_N when SE is low, SI when SE is high
XPM1_b pu1_b SE VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM2_b mx_b D_N pu1_b VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM4_b mx_b seb_b pu2_b VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XPM3_b pu2_b sib_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_mux} l=0.15
XNM1_b pd1_b seb_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM2_b mx_b D_N pd1_b VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM4_b mx_b SE pd2_b VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
XNM3_b pd2_b sib_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_mux} l=0.15
* master: pass gate open while CLK is low, inverter, clocked feedback while CLK is high
XNPM_b m1_b ckb_b mx_b VNB sky130_fd_pr__nfet_01v8 w={wn_pass} l=0.15
XPPM_b m1_b ck_b mx_b VPB sky130_fd_pr__pfet_01v8 w={wp_pass} l=0.15
XNIM_b m2_b m1_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_inv} l=0.15
XPIM_b m2_b m1_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_inv} l=0.15
XPFM1_b mfp_b m2_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XPFM2_b m1_b ckb_b mfp_b VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XNFM2_b m1_b ck_b mfn_b VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
XNFM1_b mfn_b m2_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
* slave: pass gate open while CLK is high, inverter, clocked feedback while CLK is low
XNPS_b s1_b ck_b m2_b VNB sky130_fd_pr__nfet_01v8 w={wn_pass} l=0.15
XPPS_b s1_b ckb_b m2_b VPB sky130_fd_pr__pfet_01v8 w={wp_pass} l=0.15
XNIS_b s2_b s1_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_inv} l=0.15
XPIS_b s2_b s1_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_inv} l=0.15
XPFS1_b sfp_b s2_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XPFS2_b s1_b ck_b sfp_b VPB sky130_fd_pr__pfet_01v8 w={wp_fb} l=0.15
XNFS2_b s1_b ckb_b sfn_b VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
XNFS1_b sfn_b s2_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_fb} l=0.15
* output inverter: s1 holds the captured value
XNO_b Q s1_b VGND VNB sky130_fd_pr__nfet_01v8 w={wn_out} l=0.15
XPO_b Q s1_b VPWR VPB sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15
.ends drsdfp_1
