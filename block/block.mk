# block/block.mk
