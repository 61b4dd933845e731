* CISTAP 180-degree stage, both paths at codes 0, 4 and 7

.include ../build/xschem/spdt.spice
.include ../build/xschem/trim_bank.spice
.include ../build/xschem/trim_bank_fine.spice
.include ../build/xschem/gate_driver_stage.spice
.include ../models/passives.spice
.include ../circuits/stage180_rf.spice

.param vdd=1.2
.param path=0
.param code=4

* supply and static control levels, as the logic holds them
Vdd vdd 0 {vdd}
Vsel0 sel0 0 {path == 0 ? vdd : 0}
Vsel1 sel1 0 {path == 1 ? vdd : 0}
Vbit0 bit0 0 {floor(code / 1) - 2 * floor(code / 2) > 0.5 ? vdd : 0}
Vbit1 bit1 0 {floor(code / 2) - 2 * floor(code / 4) > 0.5 ? vdd : 0}
Vbit2 bit2 0 {floor(code / 4) - 2 * floor(code / 8) > 0.5 ? vdd : 0}

* ports
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

Xdut rf_in rf_out sel0 sel1 bit0 bit1 bit2 bit0 bit1 bit2 vdd 0 stage180_rf

.control
set num_threads=1

* collect the worst figures in a plot of their own
setplot new
set keep = $curplot
let stage_s11_db = -1000
let stage_s22_db = -1000
let stage_loss_db = 0
let stage_loss_43g5_db = 0

* sweep the band on a 0.25 GHz grid, last point at 43.5 GHz
foreach path 0 1
  foreach code 0 4 7
    alterparam path = $path
    alterparam code = $code
    reset
    sp lin 78 24.25e9 43.5e9
    set run = $curplot
    let last = length(frequency) - 1
    let s11 = vecmax(db(S_1_1))
    let s22 = vecmax(db(S_2_2))
    let loss = -vecmin(db(S_2_1))
    let loss_top = -db(S_2_1[last])
    setplot $keep
    let stage_s11_db = max(stage_s11_db, {$run}.s11)
    let stage_s22_db = max(stage_s22_db, {$run}.s22)
    let stage_loss_db = max(stage_loss_db, {$run}.loss)
    let stage_loss_43g5_db = max(stage_loss_43g5_db, {$run}.loss_top)
    if $code = 4
      let s21_path{$path} = {$run}.S_2_1
    end
  end
end

* path 1 against path 0 at reset code, wrapped about 180 deg
let error = 180/pi*ph(s21_path1/s21_path0*exp(j(-pi)))
let stage_phase_error_deg = vecmax(abs(error))
let stage_loss_difference_db = vecmax(abs(db(s21_path1) - db(s21_path0)))
let stage_return_loss_db = max(stage_s11_db, stage_s22_db)
echo "stage_s11_db = $&stage_s11_db"
echo "stage_s22_db = $&stage_s22_db"
echo "stage_return_loss_db = $&stage_return_loss_db"
echo "stage_loss_db = $&stage_loss_db"
echo "stage_loss_43g5_db = $&stage_loss_43g5_db"
echo "stage_phase_error_deg = $&stage_phase_error_deg"
echo "stage_loss_difference_db = $&stage_loss_difference_db"
.endc

.end
