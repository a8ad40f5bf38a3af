# Logic replay of a transistor run
# Reads the run's samples.txt (CLK and the 22 sampler outputs), writes words.txt and codes.txt,
# the logic's output at each clock edge, for the steps and over-range posts that follow.
source [file join [file dirname [info script]] measure.tcl]

measure::main replay {
    set folder [measure::run_folder $argv]
    set words [measure::replay_logic $folder [measure::run_params $folder]]
    puts "replay: $words sample words through the logic"
}
