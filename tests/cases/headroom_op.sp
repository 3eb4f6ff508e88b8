node voltages for the headroom measure, two operating points
vdd vdd 0 1.2
vin in 0 0.8
vout out 0 0.8
va1 xdut.xa.d1 0 @FIRST_D1@
vas xdut.xa.s 0 0.3
vau xdut.xa.u0 0 0.5
vb1 xdut.xb.d1 0 0.9
vbs xdut.xb.s 0 0.3
vbu xdut.xb.u0 0 0.5
vmid xdut.mid 0 0.8

.control
set num_threads=1
op
write op_0.raw
echo "xdut.xa.xt = @FIRST_VDSS@" > vdss_0.txt
echo "xdut.xb.xt = 0.1" >> vdss_0.txt
echo "xdut.xa.xu0_1 = 0.1" >> vdss_0.txt
echo "xdut.xb.xu0_1 = 0.1" >> vdss_0.txt
alter va1 dc=@SECOND_D1@
op
write op_1.raw
echo "xdut.xa.xt = @SECOND_VDSS@" > vdss_1.txt
echo "xdut.xb.xt = 0.1" >> vdss_1.txt
echo "xdut.xa.xu0_1 = 0.1" >> vdss_1.txt
echo "xdut.xb.xu0_1 = 0.1" >> vdss_1.txt
echo "ut = 0.025" > op.txt
echo "cases = 2" >> op.txt
echo "code_0 = @CODE@" >> op.txt
echo "code_1 = @CODE@" >> op.txt
echo "vdd_0 = 1.2" >> op.txt
echo "vdd_1 = 1.2" >> op.txt
echo "vcm_0 = 0.8" >> op.txt
echo "vcm_1 = 0.8" >> op.txt
echo "offset_0 = 0" >> op.txt
echo "offset_1 = 0" >> op.txt
echo "gain_points = 2" >> op.txt
echo "gain_code_0 = @CODE@" >> op.txt
echo "gain_code_1 = @CODE@" >> op.txt
echo "gain_vdd_0 = 1.2" >> op.txt
echo "gain_vdd_1 = 1.08" >> op.txt
echo "gain_offset_0 = 0" >> op.txt
echo "gain_offset_1 = -0.07" >> op.txt
echo "gain_g1_db_0 = 41" >> op.txt
echo "gain_g1copy_db_0 = @FIRST_GAIN@" >> op.txt
echo "gain_g2_db_0 = 60" >> op.txt
echo "gain_g3_db_0 = 60" >> op.txt
echo "gain_lp_db_0 = 60" >> op.txt
echo "gain_g1_db_1 = 40" >> op.txt
echo "gain_g1copy_db_1 = 60" >> op.txt
echo "gain_g2_db_1 = 60" >> op.txt
echo "gain_g3_db_1 = @SECOND_GAIN@" >> op.txt
echo "gain_lp_db_1 = 60" >> op.txt
echo "failures = @FAILURES@" >> op.txt
.endc
.end
