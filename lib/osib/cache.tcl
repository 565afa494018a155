namespace eval osib::cache {}

# Text of a deck or netlist with every included file outside the kit
# replaced by a hash of its own content, so that a copy of the project in
# another folder finds the same entries.
proc osib::cache::content {file} {
    content_of [osib::read_file $file] [file dirname $file]
}

# Included files under the kit stay named by path, so a change of the kit's
# own model files does not change the key.
proc osib::cache::content_of {text folder} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$} $line -> keyword name rest]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $folder $name]
            }
            if {![string match $root/* $name]} {
                set line ".$keyword sha256:[file_hash $name]$rest"
            }
        }
        lappend lines $line
    }
    join $lines \n
}

proc osib::cache::file_hash {file} {
    if {![file exists $file]} {
        osib::fail "included file $file does not exist"
    }
    osib::sha256 [content $file]
}

proc osib::cache::key {deck} {
    osib::sha256 "[content_of $deck [pwd]]\n[osib::read_file [osib::path decks spiceinit]]\n[osib::ngspice_version]\n"
}

proc osib::cache::folder {key} {
    osib::build cache $key
}

proc osib::cache::lookup {key} {
    set folder [folder $key]
    if {[file isdirectory $folder] && [file exists [file join $folder done]]} {
        return $folder
    }
    return ""
}

# An entry is written under a temporary name and renamed once complete, so
# an interrupted run leaves nothing that a later run could take as a hit.
# Two osib runs of one project (signoff's benches run side by side) can
# finish the same deck. The key is the deck's content, so an entry that the
# other run has already completed is kept, never deleted while it may be
# read.
proc osib::cache::store {key source} {
    set folder [folder $key]
    if {[lookup $key] ne ""} {
        return $folder
    }
    set temporary $folder.tmp[pid]
    file delete -force $temporary
    file mkdir $temporary
    foreach file [glob -nocomplain -directory $source *] {
        file copy $file $temporary
    }
    osib::write_file [file join $temporary done] "[clock seconds]\n"
    if {[file exists $folder] && [lookup $key] eq ""} {
        file delete -force $folder
    }
    if {[catch {file rename $temporary $folder} message]} {
        file delete -force $temporary
        if {[lookup $key] eq ""} {
            osib::fail "cannot store the cache entry $folder: $message"
        }
    }
    return $folder
}
