fn main() {
    println!("lavfwatch");
}
