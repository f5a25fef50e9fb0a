# Yosys synthesis of rsram_seq onto sg13g2_stdcell, run as yosys -c from the project root
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rsram_seq.v

read_liberty -lib $liberty
read_slang rtl/rsram_seq.sv
hierarchy -check -top rsram_seq

# Keep one flop for each output. Otherwise opt_merge shares the READY and ACC_EN flops and a
# buffer has to be inserted between a flop and a port.
yosys proc
setattr -set keep 1 o:* %ci1 t:\$adff t:\$aldff %u %i

# Keep the binary state code. One-hot would add three flip-flops to every transistor-level run.
synth -top rsram_seq -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants become kit tie cells, since the SPICE netlist has no assign
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert

# every output must be the Q pin of its own flip-flop
select -assert-count 6 o:* %ci1:+\[Q\] t:sg13g2_dfrbpq_1 %i
stat -liberty $liberty
write_verilog -noattr -noexpr $output
