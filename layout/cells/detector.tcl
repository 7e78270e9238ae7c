# Detector of the replica RBL

# The detector variant of the sense pair's procedure, as a block
proc detector {{params {}}} {
    sense_pair::draw detector $params
}
