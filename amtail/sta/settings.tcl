# Settings from the environment

proc setting {name} {
    if {![info exists ::env($name)]} {
        puts "AMTAIL_ERROR $name is not set"
        exit 1
    }
    return $::env($name)
}
