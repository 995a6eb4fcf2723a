namespace eval files {
    namespace export read_file write_file
}

proc files::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
