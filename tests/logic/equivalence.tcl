yosys -import

set sources {rinsetrim_pkg rinsetrim_reset_sync rinsetrim_input_reg rinsetrim_sequencer rinsetrim_decode rinsetrim_logic}

proc flat_logic {folder name} {
    global sources
    read_slang {*}[lmap source $sources {string cat $folder / $source .sv}] --top rinsetrim_logic
    hierarchy -top rinsetrim_logic
    yosys proc
    flatten
    opt_clean
    yosys rename rinsetrim_logic $name
    foreach source [lrange $sources 1 end-1] { catch {delete $source} }
}

# reference RTL from GOLD_RTL, against the RTL of this tree
flat_logic $::env(GOLD_RTL) gold
design -stash reference
flat_logic rtl gate
design -copy-from reference gold

# Registers are matched by name, so the stored sum of the cell and the MSB nibble is left to
# the sequential steps, which need two clocks to tie it to the inputs.
async2sync
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 4
equiv_induct -seq 4
equiv_status -assert
