# Magic batch extraction of one cell

if {[catch {
    cd $env(WELLPORTS_FOLDER)
    gds read $env(WELLPORTS_GDS)
    load $env(WELLPORTS_CELL)
    select top cell
    extract do local
    extract all
} message]} {
    puts "ERROR: $message"
    exit 1
}
puts DONE
quit -noprompt
