# Cache folders of every chunk that osib runs in body, by label. The
# probes source it after osib's package, and a run from a full cache
# simulates nothing.
proc capture_folders {body} {
    rename osib::session::run osib::session::run_as_built
    proc osib::session::run {chunks jobs} {
        set entries [osib::session::run_as_built $chunks $jobs]
        foreach chunk $chunks entry $entries {
            dict set ::folders [dict get $chunk label] [dict get $entry folder]
        }
        return $entries
    }
    set ::folders [dict create]
    uplevel 1 $body
    rename osib::session::run {}
    rename osib::session::run_as_built osib::session::run
    return $::folders
}
