# ------------------------------------------------------------------------------
# names.tcl    clock tree buffer names without brackets
# ------------------------------------------------------------------------------
# The tree's buffers are named after the clock net, pins_in[23]. OpenRCX
# writes such a name with escaped brackets that read_spef then fails to find,
# so those buffers lost their parasitics. They are renamed once the tree is
# built.

foreach instance [[ord::get_db_block] getInsts] {
    set name [$instance getName]
    if {[string index $name end] eq "\]"} {
        $instance rename [string map {"\[" "_" "\]" ""} $name]
    }
}
