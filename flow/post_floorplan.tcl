# Names without dots, after synthesis
# Generate blocks and flattened modules leave dots in names (bit_pair[0].gate.gate), and Icarus's
# SDF reader splits every port path at a dot, escaped or not, so the dots become underscores.
set block [ord::get_db_block]
foreach kind {Inst Net} {
    foreach object [$block get${kind}s] {
        set name [$object getName]
        if {[string first . $name] < 0} {
            continue
        }
        set new_name [string map {. _} $name]
        if {[$block find$kind $new_name] ne "NULL"} {
            error "renaming $name: $new_name is taken"
        }
        $object rename $new_name
    }
}
